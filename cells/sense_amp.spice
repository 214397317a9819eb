* sense_amp
* Rails T and F are active low and sit high (spacer) while SAE is low. T falls for a stored 1 (BLB discharged).
.subckt sense_amp SAE ISOB BL BLB T F VDD VSS
* ISOLATION
* ISOB rises with SAE in a read and stays high through a write, so a written-low bitline reaches a latch
* node only for the moment before ISOB rises.
Xisolation_left BL ISOB SA VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1485 as=0.1485 pd=1.64 ps=1.64
Xisolation_right BLB ISOB SAB VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1485 as=0.1485 pd=1.64 ps=1.64
* LATCH
* NMOS pairs of 0.5 um2 each set the offset (sigma near 9 mV); drawn as separate devices.
Xlatch_n_left SA SAB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xlatch_n_right SAB SA TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.27 as=0.27 pd=2.54 ps=2.54
* The PMOS only restore the winning node, which starts near VDD, so they are smaller.
Xlatch_p_left SA SAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.5 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xlatch_p_right SAB SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.5 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
* Resolves about 13 fF a node in under 0.3 ns at ss_cold.
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* SENSE ENABLE COMPLEMENT
Xenable_invert_p SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xenable_invert_n SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
* RAIL THRESHOLDS
* ONE = NOR(SAB, SAEB) and ZERO = NOR(SA, SAEB). Two PMOS in series against a wide NMOS let a rail leave
* the spacer only once its latch node is well under the metastable point. The PMOS are widened, because
* this stage sets the read time at ss_cold and sf_cold. SAEB holds both low while SAE is low,
* which keeps the rails in the spacer and leaves no path through a latch node that leakage has pulled
* halfway down in a held write (it drifts from VDD through the isolation device at 125 C).
Xlow_p_enable_left ONE_STACK SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xlow_p_left ONE SAB ONE_STACK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xlow_n_left ONE SAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xlow_n_enable_left ONE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xlow_p_enable_right ZERO_STACK SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.324 as=0.324 pd=2.94 ps=2.94
Xlow_p_right ZERO SA ZERO_STACK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xlow_n_right ZERO SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xlow_n_enable_right ZERO SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* RAILS
* Each rail NAND also takes the other rail, so once one rail falls the other is held high. A latch left at its
* metastable point with both nodes under the thresholds' trip would otherwise pull both rails low.
* Minimum pull-ups, because a rail only has to return to the spacer within the return to zero.
* T = NAND(ONE, F)
Xtrue_p_data T ONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrue_p_other T F VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrue_n_data T ONE TRUE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xtrue_n_other TRUE_STACK F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
* F = NAND(ZERO, T)
Xfalse_p_data F ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xfalse_p_other F T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xfalse_n_data F ZERO FALSE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xfalse_n_other FALSE_STACK T VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
.ends

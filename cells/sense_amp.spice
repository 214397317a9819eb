* sense_amp
* Rails T and F are active low and sit high (spacer) while SAE is low. T falls for a stored 1 (BLB discharged).
.subckt sense_amp SAE BL BLB PDB DONE Q VDD VDDIO VSS
* INPUT PAIR
* The bitlines see these two gates and no latch node. The pair's threshold mismatch sets most of the offset,
* so its area is the least that keeps the offset near 11 mV. Each read refills the pair's channel from VDD
* through the precharge, about 15 fJ for each um2 of input gate, which bounds the pair from above.
Xinput_left DRAIN_BL BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xinput_right DRAIN_BLB BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.405 as=0.405 pd=3.54 ps=3.54
* Dummies at the ends of the pair's diffusion, held off.
Xinput_dummy_left DRAIN_BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.405 as=0.405 pd=3.54 ps=3.54
Xinput_dummy_right DRAIN_BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.405 as=0.405 pd=3.54 ps=3.54
* Weak, so that the pair integrates at a small overdrive, and small, to keep SAE near 3 fF an amplifier.
* An L 0.3 tail decides about 0.1 ns sooner at ss_cold, and with a W 1.25 pair it gave 13.8 mV of offset.
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* LATCH
* SAB falls when BL is the higher input, so SA follows BL. The NMOS threshold mismatch reaches the input at
* about two thirds, hence their length. The PMOS barely move the offset and stay at minimum size.
Xlatch_n_left SAB SA DRAIN_BL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xlatch_n_right SA SAB DRAIN_BLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xlatch_dummy_left DRAIN_BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xlatch_dummy_right DRAIN_BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
Xlatch_p_left SAB SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xlatch_p_right SA SAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* PRECHARGE
* SAE low holds both outputs high, and the inner drains at VDD less Vtn through the latch NMOS.
Xprecharge_left SAB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xprecharge_right SA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* RAIL THRESHOLDS
* ONE = not SAB and ZERO = not SA. A narrow PMOS against a wider NMOS puts the trip under the common-mode
* dip of the latch, so a rail leaves the spacer only once its side has clearly won.
Xone_p ONE SAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xone_n ONE SAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xzero_p ZERO SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xzero_n ZERO SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
* RAILS
* Each rail NAND also takes the other rail, so once one rail falls the other is held high. Minimum pull-ups,
* because a rail only has to return to the spacer within the return to zero. The NMOS share one diffusion
* with the thresholds' NMOS, hence their width.
* T = NAND(ONE, F)
Xtrue_p_data T ONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrue_p_other T F VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xtrue_n_other T F TRUE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xtrue_n_data TRUE_STACK ONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
* F = NAND(ZERO, T)
Xfalse_p_data F ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xfalse_p_other F T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xfalse_n_other F T FALSE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xfalse_n_data FALSE_STACK ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
* COMPLETION
* DONE = NAND(T, F) into one C-element input and 2.8 fF of wire, about 7 fF. Only its rise is timed.
Xdone_p_true DONE T VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xdone_p_false DONE F VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54
Xdone_n_false DONE F DONE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xdone_n_true DONE_STACK T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* OUTPUT
* QB = NAND(F, PDB) on VDDIO, so PDB low holds Q low while VDD is off. Minimum devices, to keep F light.
Xout_p_data QB F VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xout_p_power QB PDB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xout_n_data QB F OUT_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xout_n_power OUT_STACK PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* Q drives a buf_2 input and 20 fF. Only its fall is timed, and it has about 0.5 ns from DONE to ACK. The
* high-threshold PMOS is off while Q is held low in power-down.
Xq_p Q QB VDDIO VDDIO sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
Xq_n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
.ends

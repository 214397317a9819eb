* seltide
* 16 x 16 self-timed SRAM macro with dummy-cell completion. VDDA, VDDS and VDDIO are tied to VDD in use.
.subckt seltide REQ RW A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ACK VDD VDDA VDDS VDDIO VSS
* IO
Xio REQ RW A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ REQ_IN RW_IN A0_IN A1_IN A2_IN A3_IN D0_IN D1_IN D2_IN D3_IN D4_IN D5_IN D6_IN D7_IN
+ D8_IN D9_IN D10_IN D11_IN D12_IN D13_IN D14_IN D15_IN PD_IN
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 ACKB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ACK VDDIO VSS io

* SUPPLY HEADERS
Xperiphery_header PD_IN VDD VDDP power_switch
Xsense_header PD_IN VDDS VDDSP power_switch

* SEQUENCER
Xsequencer REQ_IN RW_IN PD_IN RDONE DET BLD BLBD PCB RST WLEN WE RDENB WDONE ACKB VDD VSS sequencer

* ROW SELECTION
Xpredecode_low A0_IN A1_IN L0 L1 L2 L3 VDDP VSS predecoder
Xpredecode_high A2_IN A3_IN H0 H1 H2 H3 VDDP VSS predecoder
Xrows L0 L1 L2 L3 H0 H1 H2 H3 WLEN OFF WDONE PD_IN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder

* ARRAY
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDA VSS array
Xdummy WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLD BLBD PCB RST WE RDENB SAE ISOB OFF DET DONE VDDP VDDA VSS dummy_column

* COLUMNS
Xcolumn0 PCB WE SAE ISOB D0_IN BL0 BLB0 T0 F0 VDDP VDDSP VSS column
Xcolumn1 PCB WE SAE ISOB D1_IN BL1 BLB1 T1 F1 VDDP VDDSP VSS column
Xcolumn2 PCB WE SAE ISOB D2_IN BL2 BLB2 T2 F2 VDDP VDDSP VSS column
Xcolumn3 PCB WE SAE ISOB D3_IN BL3 BLB3 T3 F3 VDDP VDDSP VSS column
Xcolumn4 PCB WE SAE ISOB D4_IN BL4 BLB4 T4 F4 VDDP VDDSP VSS column
Xcolumn5 PCB WE SAE ISOB D5_IN BL5 BLB5 T5 F5 VDDP VDDSP VSS column
Xcolumn6 PCB WE SAE ISOB D6_IN BL6 BLB6 T6 F6 VDDP VDDSP VSS column
Xcolumn7 PCB WE SAE ISOB D7_IN BL7 BLB7 T7 F7 VDDP VDDSP VSS column
Xcolumn8 PCB WE SAE ISOB D8_IN BL8 BLB8 T8 F8 VDDP VDDSP VSS column
Xcolumn9 PCB WE SAE ISOB D9_IN BL9 BLB9 T9 F9 VDDP VDDSP VSS column
Xcolumn10 PCB WE SAE ISOB D10_IN BL10 BLB10 T10 F10 VDDP VDDSP VSS column
Xcolumn11 PCB WE SAE ISOB D11_IN BL11 BLB11 T11 F11 VDDP VDDSP VSS column
Xcolumn12 PCB WE SAE ISOB D12_IN BL12 BLB12 T12 F12 VDDP VDDSP VSS column
Xcolumn13 PCB WE SAE ISOB D13_IN BL13 BLB13 T13 F13 VDDP VDDSP VSS column
Xcolumn14 PCB WE SAE ISOB D14_IN BL14 BLB14 T14 F14 VDDP VDDSP VSS column
Xcolumn15 PCB WE SAE ISOB D15_IN BL15 BLB15 T15 F15 VDDP VDDSP VSS column

* COMPLETION
Xcompletion T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 RDONE VDDP VSS completion

* WIRE LOADS
* Estimated from a cell of about 3.4 um by 2.6 um and 0.15 fF per um of wire.
* Word lines span 17 cell widths. The dummy column's own lines come from its extracted layout.
Cwire_wl0 WL0 VSS 10.2f
Cwire_wl1 WL1 VSS 10.2f
Cwire_wl2 WL2 VSS 10.2f
Cwire_wl3 WL3 VSS 10.2f
Cwire_wl4 WL4 VSS 10.2f
Cwire_wl5 WL5 VSS 10.2f
Cwire_wl6 WL6 VSS 10.2f
Cwire_wl7 WL7 VSS 10.2f
Cwire_wl8 WL8 VSS 10.2f
Cwire_wl9 WL9 VSS 10.2f
Cwire_wl10 WL10 VSS 10.2f
Cwire_wl11 WL11 VSS 10.2f
Cwire_wl12 WL12 VSS 10.2f
Cwire_wl13 WL13 VSS 10.2f
Cwire_wl14 WL14 VSS 10.2f
Cwire_wl15 WL15 VSS 10.2f
* Nets that run across the 17 columns.
Cwire_sae SAE VSS 10f
Cwire_isob ISOB VSS 10f
* Word-line off runs back from the dummy column to the row decoder.
Cwire_off OFF VSS 10f
Cwire_pcb PCB VSS 10f
Cwire_we WE VSS 10f
Cwire_rst RST VSS 6f
Cwire_wlen WLEN VSS 6f
* RDONE from the completion tree under the columns to the sequencer.
Cwire_rdone RDONE VSS 10f
* Data to and from the io row, and rails to the completion tree.
Cwire_d0 D0_IN VSS 5f
Cwire_d1 D1_IN VSS 5f
Cwire_d2 D2_IN VSS 5f
Cwire_d3 D3_IN VSS 5f
Cwire_d4 D4_IN VSS 5f
Cwire_d5 D5_IN VSS 5f
Cwire_d6 D6_IN VSS 5f
Cwire_d7 D7_IN VSS 5f
Cwire_d8 D8_IN VSS 5f
Cwire_d9 D9_IN VSS 5f
Cwire_d10 D10_IN VSS 5f
Cwire_d11 D11_IN VSS 5f
Cwire_d12 D12_IN VSS 5f
Cwire_d13 D13_IN VSS 5f
Cwire_d14 D14_IN VSS 5f
Cwire_d15 D15_IN VSS 5f
Cwire_f0 F0 VSS 8f
Cwire_f1 F1 VSS 8f
Cwire_f2 F2 VSS 8f
Cwire_f3 F3 VSS 8f
Cwire_f4 F4 VSS 8f
Cwire_f5 F5 VSS 8f
Cwire_f6 F6 VSS 8f
Cwire_f7 F7 VSS 8f
Cwire_f8 F8 VSS 8f
Cwire_f9 F9 VSS 8f
Cwire_f10 F10 VSS 8f
Cwire_f11 F11 VSS 8f
Cwire_f12 F12 VSS 8f
Cwire_f13 F13 VSS 8f
Cwire_f14 F14 VSS 8f
Cwire_f15 F15 VSS 8f
Cwire_t0 T0 VSS 4f
Cwire_t1 T1 VSS 4f
Cwire_t2 T2 VSS 4f
Cwire_t3 T3 VSS 4f
Cwire_t4 T4 VSS 4f
Cwire_t5 T5 VSS 4f
Cwire_t6 T6 VSS 4f
Cwire_t7 T7 VSS 4f
Cwire_t8 T8 VSS 4f
Cwire_t9 T9 VSS 4f
Cwire_t10 T10 VSS 4f
Cwire_t11 T11 VSS 4f
Cwire_t12 T12 VSS 4f
Cwire_t13 T13 VSS 4f
Cwire_t14 T14 VSS 4f
Cwire_t15 T15 VSS 4f
.ends

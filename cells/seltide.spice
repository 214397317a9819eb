* seltide
* 16 x 16 self-timed SRAM macro with dummy-cell completion. VDDA, VDDS and VDDIO are tied to VDD in use.
.subckt seltide REQ RW A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ACK VDD VDDA VDDS VDDIO VSS
* IO
Xio REQ RW A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD
+ REQ_IN RW_IN A0_IN A1_IN A2_IN A3_IN D0_IN D1_IN D2_IN D3_IN D4_IN D5_IN D6_IN D7_IN
+ D8_IN D9_IN D10_IN D11_IN D12_IN D13_IN D14_IN D15_IN PD_IN PDB ACKB ACK VDDIO VSS io

* SUPPLY HEADERS
Xperiphery_header PD_IN VDD VDDP power_switch
Xsense_header PD_IN VDDS VDDSP power_switch

* SEQUENCER
Xsequencer REQ_IN RW_IN PD_IN RDONE DET BLD RESTORED PCB RST WLEN WE RDENB WDONE ACKB VDD VSS sequencer

* ROW SELECTION
Xpredecode_low A0_IN A1_IN L0 L1 L2 L3 VDDP VSS predecoder
Xpredecode_high A2_IN A3_IN H0 H1 H2 H3 VDDP VSS predecoder
Xrows L0 L1 L2 L3 H0 H1 H2 H3 OFF WDONE PD_IN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder

* ARRAY
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDA VSS array
Xdummy WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLD BLBD0 BLBD1 BLBD2 BLBD3 PCB RST WE RDENB WLEN SAE OFF DET DONE RESTORED VDDP VDDA VSS dummy_column

* COLUMNS
Xcolumn0 PCB WE SAE PDB D0_IN BL0 BLB0 DONE0 Q0 VDDP VDDSP VDDIO VSS column
Xcolumn1 PCB WE SAE PDB D1_IN BL1 BLB1 DONE1 Q1 VDDP VDDSP VDDIO VSS column
Xcolumn2 PCB WE SAE PDB D2_IN BL2 BLB2 DONE2 Q2 VDDP VDDSP VDDIO VSS column
Xcolumn3 PCB WE SAE PDB D3_IN BL3 BLB3 DONE3 Q3 VDDP VDDSP VDDIO VSS column
Xcolumn4 PCB WE SAE PDB D4_IN BL4 BLB4 DONE4 Q4 VDDP VDDSP VDDIO VSS column
Xcolumn5 PCB WE SAE PDB D5_IN BL5 BLB5 DONE5 Q5 VDDP VDDSP VDDIO VSS column
Xcolumn6 PCB WE SAE PDB D6_IN BL6 BLB6 DONE6 Q6 VDDP VDDSP VDDIO VSS column
Xcolumn7 PCB WE SAE PDB D7_IN BL7 BLB7 DONE7 Q7 VDDP VDDSP VDDIO VSS column
Xcolumn8 PCB WE SAE PDB D8_IN BL8 BLB8 DONE8 Q8 VDDP VDDSP VDDIO VSS column
Xcolumn9 PCB WE SAE PDB D9_IN BL9 BLB9 DONE9 Q9 VDDP VDDSP VDDIO VSS column
Xcolumn10 PCB WE SAE PDB D10_IN BL10 BLB10 DONE10 Q10 VDDP VDDSP VDDIO VSS column
Xcolumn11 PCB WE SAE PDB D11_IN BL11 BLB11 DONE11 Q11 VDDP VDDSP VDDIO VSS column
Xcolumn12 PCB WE SAE PDB D12_IN BL12 BLB12 DONE12 Q12 VDDP VDDSP VDDIO VSS column
Xcolumn13 PCB WE SAE PDB D13_IN BL13 BLB13 DONE13 Q13 VDDP VDDSP VDDIO VSS column
Xcolumn14 PCB WE SAE PDB D14_IN BL14 BLB14 DONE14 Q14 VDDP VDDSP VDDIO VSS column
Xcolumn15 PCB WE SAE PDB D15_IN BL15 BLB15 DONE15 Q15 VDDP VDDSP VDDIO VSS column

* COMPLETION
Xcompletion DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10 DONE11 DONE12 DONE13
+ DONE14 DONE15 RDONE VDDP VSS completion

* WIRE LOADS
* At 0.25 fF per um, the extracted figure of the drawn dummy column's long lines. A data column with its
* straps is 5.6 um wide and a row 2.75 um high, as the drawn dummy cell. The estimates are fixed values and
* do not follow the RC corners, while the extracted core does.
* Word lines span 16 data columns to the dummy column, 90 um. The dummy column's own part is extracted.
Cwire_wl0 WL0 VSS 22.4f
Cwire_wl1 WL1 VSS 22.4f
Cwire_wl2 WL2 VSS 22.4f
Cwire_wl3 WL3 VSS 22.4f
Cwire_wl4 WL4 VSS 22.4f
Cwire_wl5 WL5 VSS 22.4f
Cwire_wl6 WL6 VSS 22.4f
Cwire_wl7 WL7 VSS 22.4f
Cwire_wl8 WL8 VSS 22.4f
Cwire_wl9 WL9 VSS 22.4f
Cwire_wl10 WL10 VSS 22.4f
Cwire_wl11 WL11 VSS 22.4f
Cwire_wl12 WL12 VSS 22.4f
Cwire_wl13 WL13 VSS 22.4f
Cwire_wl14 WL14 VSS 22.4f
Cwire_wl15 WL15 VSS 22.4f
* Nets that run across the 16 data columns, 90 um. SAE and PDB run inside the drawn amplifiers, whose
* extracted wiring carries them across the columns.
Cwire_pcb PCB VSS 22.4f
Cwire_we WE VSS 22.4f
* Word-line off runs across the array to the row decoder, 90 um, and along its 16 rows, 44 um.
Cwire_off OFF VSS 33.5f
* The sequencer sits under the dummy column, so RST, RDENB, WLEN, DET, BLD and RESTORED reach it within a few
* um.
Cwire_rst RST VSS 2f
Cwire_rdenb RDENB VSS 2f
Cwire_wlen WLEN VSS 2f
* RDONE from the completion tree under the columns to the sequencer, about 50 um.
Cwire_rdone RDONE VSS 12.5f
* Data from the io row to the write drivers, about 20 um.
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
* Each column's DONE to its group's C-element, two columns on average, 11 um.
Cwire_done0 DONE0 VSS 2.8f
Cwire_done1 DONE1 VSS 2.8f
Cwire_done2 DONE2 VSS 2.8f
Cwire_done3 DONE3 VSS 2.8f
Cwire_done4 DONE4 VSS 2.8f
Cwire_done5 DONE5 VSS 2.8f
Cwire_done6 DONE6 VSS 2.8f
Cwire_done7 DONE7 VSS 2.8f
Cwire_done8 DONE8 VSS 2.8f
Cwire_done9 DONE9 VSS 2.8f
Cwire_done10 DONE10 VSS 2.8f
Cwire_done11 DONE11 VSS 2.8f
Cwire_done12 DONE12 VSS 2.8f
Cwire_done13 DONE13 VSS 2.8f
Cwire_done14 DONE14 VSS 2.8f
Cwire_done15 DONE15 VSS 2.8f
.ends

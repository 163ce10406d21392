.subckt readout VDD VSS VREFP VREFN CLK RST_N START CODE4 CODE3 CODE2 CODE1 CODE0 FS FR SSP SSN SRP
+ SRN DS10 DS9 DS8 DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 DONE
+ BUSY

* PIN RECEIVERS
Xreceive_clk_1 CLK clk_b VDD VSS inverter
Xreceive_clk_2 clk_b clk_i VDD VSS inverter
Xreceive_rst_n_1 RST_N rst_n_b VDD VSS inverter
Xreceive_rst_n_2 rst_n_b rst_n_i VDD VSS inverter
Xreceive_start_1 START start_b VDD VSS inverter
Xreceive_start_2 start_b start_i VDD VSS inverter
Xreceive_code4_1 CODE4 code4_b VDD VSS inverter
Xreceive_code4_2 code4_b code4_i VDD VSS inverter
Xreceive_code3_1 CODE3 code3_b VDD VSS inverter
Xreceive_code3_2 code3_b code3_i VDD VSS inverter
Xreceive_code2_1 CODE2 code2_b VDD VSS inverter
Xreceive_code2_2 code2_b code2_i VDD VSS inverter
Xreceive_code1_1 CODE1 code1_b VDD VSS inverter
Xreceive_code1_2 code1_b code1_i VDD VSS inverter
Xreceive_code0_1 CODE0 code0_b VDD VSS inverter
Xreceive_code0_2 code0_b code0_i VDD VSS inverter

* LOGIC
Xcontrol clk_i rst_n_i start_i code4_i code3_i code2_i code1_i code0_i comp ready en phase sel track
+ conv d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cq4 cq3 cq2 cq1 cq0 preset DS10 DS9 DS8 DS7 DS6 DS5 DS4 DS3 DS2 DS1
+ DS0 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 DONE BUSY VDD VSS readout_ctrl

* EXCITATION
Xreference en iexc ibcmp VDD VSS reference
Xidac en sts str cq4 cq3 cq2 cq1 cq0 iexc FS FR VDD VSS idac
Xbridge en phase sts str FS FR VDD VSS hbridge

* CONVERSION
Xmux en sel SSP SSN SRP SRN inp inn VDD VSS sense_mux
Xadc en track conv preset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 inp inn VREFP VREFN ibcmp comp ready VDD VSS adc
.ends readout

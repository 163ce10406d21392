* SENSOR AND REFERENCE
* Sensor wires: 100 Ohm leads with 100 pF at the macro end. The return wire
* ends on the board node LINK, where the reference resistor starts. The four
* reference wires have 100 Ohm leads and 10 pF of board and pin capacitance.
.subckt sensor_network FS FR SSP SSN SRP SRN VSS rs=5k rref=10k
Rforce_s FS stop 100
Rsense_sp SSP stop 100
Rsensor stop sbot {rs}
Rsense_sn SSN sbot 100
Rreturn sbot LINK 100
Cforce_s FS VSS 100p
Csense_sp SSP VSS 100p
Csense_sn SSN VSS 100p
Creturn LINK VSS 100p

Rlink LINK rtop 100
Rsense_rp SRP rtop 100
Rreference rtop rbot {rref}
Rsense_rn SRN rbot 100
Rforce_r FR rbot 100
Clink LINK VSS 10p
Csense_rp SRP VSS 10p
Csense_rn SRN VSS 10p
Cforce_r FR VSS 10p
.ends sensor_network

* ADC REFERENCES
.subckt adc_references VREFP VREFN VSS vrefp=0.9 vrefn=0.3
Vrefp_source p_source VSS {vrefp}
Rrefp p_source VREFP 100
Crefp VREFP VSS 100n
Vrefn_source n_source VSS {vrefn}
Rrefn n_source VREFN 100
Crefn VREFN VSS 100n
.ends adc_references

* ALBIS behavioural model, with the converter's pins

* IREF, VDD and VSS are left unconnected, so a testbench can swap the model for albis.
.subckt albis_model IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS
+ gain=2.5 rin=4k f0=20meg q=0.7 slew_rate=100meg c3=0 density=50n
.model albis_fit albis_va gain={gain} rin={rin} f0={f0} q={q}
+ slew_rate={slew_rate} c3={c3} density={density}
nmodel IN INREF VBLP VBLN OUTP OUTN albis_fit
.ends albis_model

* bad_model: an inverter whose devices name a model the kit does not have
.subckt bad_model A Y VDD VSS
XP Y A VDD VDD nokit_pmos w=1.12u l=0.13u
XN Y A VSS VSS nokit_nmos w=0.74u l=0.13u
.ends bad_model

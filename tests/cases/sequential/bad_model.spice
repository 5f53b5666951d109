* flip-flop stand-in whose devices name a model the kit does not have
.subckt bad_model Q Q_N CLK D RESET_B VDD VSS
X0 Q CLK VSS VSS sg13_lv_nmosx w=0.74u l=0.13u
X1 Q CLK VDD VDD sg13_lv_pmosx w=1.12u l=0.13u
X2 Q_N D VSS VSS sg13_lv_nmosx w=0.74u l=0.13u
X3 Q_N RESET_B VDD VDD sg13_lv_pmosx w=1.12u l=0.13u
.ends

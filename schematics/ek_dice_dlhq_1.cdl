* ek_dice_dlhq_1: DICE latch, transparent while GATE is high, Q = D
.SUBCKT ek_dice_dlhq_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* NODE 1
MNCKB1 GB1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCKB1 GB1 GATE VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNCK1 G1 GB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCK1 G1 GB1 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNDB1 DB1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDB1 DB1 D VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNDI1 DI1 DB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDI1 DI1 DB1 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNT1 X1 G1 DI1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPT1 X1 GB1 DI1 VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MPL1 X1 X4 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNL1 X1 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* NODE 2
MNCKB2 GB2 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCKB2 GB2 GATE VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNCK2 G2 GB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCK2 G2 GB2 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNDI2 DI2 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDI2 DI2 D VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNT2 X2 G2 DI2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPT2 X2 GB2 DI2 VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MPL2 X2 X1 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNL2 X2 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* NODE 3
MNCKB3 GB3 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCKB3 GB3 GATE VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNCK3 G3 GB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCK3 G3 GB3 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNDB3 DB3 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDB3 DB3 D VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNDI3 DI3 DB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDI3 DI3 DB3 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNT3 X3 G3 DI3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPT3 X3 GB3 DI3 VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MPL3 X3 X2 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNL3 X3 X4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* NODE 4
MNCKB4 GB4 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCKB4 GB4 GATE VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNCK4 G4 GB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCK4 G4 GB4 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNDI4 DI4 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDI4 DI4 D VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNT4 X4 G4 DI4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPT4 X4 GB4 DI4 VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MPL4 X4 X3 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNL4 X4 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* OUTPUT
MNQ1 NQ X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPQ1 NQ X1 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNQ Q NQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPQ Q NQ VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MNQ3 NQ3 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPQ3 NQ3 X3 VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
.ENDS

* Flat pump core with two units a branch and a plate coupling, for the branch reader
.subckt cp_core VDD VSS VOUT PRE PLA1 PLB1 PLA2 PLB2 GA GAN GB GBN PREB
X0 X1 PLA1 cap_cmim w=25.82u l=25.82u
X1 X1 PLA1 cap_cmim
+ w=25.82u l=25.82u
X2 Y1 PLB1 cap_cmim w=25.82u l=25.82u
X3 Y1 PLB1 cap_cmim w=25.82u l=25.82u
X4 X2 PLA2 cap_cmim w=25.82u l=25.82u
X5 Y2 PLB2 cap_cmim w=25.82u l=25.82u
X6 VOUT GOX2 X2 WOX2 sg13_hv_pmos w=10u l=0.4u ng=1
C0 PLA1 X1 1.5f
C1 PLA1 VSS 20f
C2 Y2 PLB2 0.8f $ plate coupling
.ends cp_core

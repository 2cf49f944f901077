* Bias lines as Magic extracts them, each diode drawn in fingers
.subckt bias vdd vss ptail nsink
X0 ptail ptail vdd vdd sg13_hv_pmos w=10u l=2u
X1 vdd ptail ptail vdd sg13_hv_pmos w=10u l=2u
X2 ptail ptail vdd vdd sg13_hv_pmos w=10u l=2u
X3 vdd ptail ptail vdd sg13_hv_pmos w=10u l=2u
X4 tail ptail vdd vdd sg13_hv_pmos w=40u l=2u
X5 nsink_copy nsink vss vss sg13_hv_nmos w=40u l=4u
.ends bias

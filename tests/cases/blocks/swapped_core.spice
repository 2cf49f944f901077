* core with drain and source swapped on some devices, as Magic writes them
.subckt core vdd vss inp inn ncas ptail psource pcas vswitch stage1
X0 tail_p inp mirror_out tail_p sg13_hv_pmos w=10u l=1.5u
X1 mirror_out inp tail_p tail_p sg13_hv_pmos w=10u l=1.5u
X2 mirror_in inn tail_p tail_p sg13_hv_pmos w=20u l=1.5u
X3 tail_n inp fold_out vss sg13_hv_nmos w=10u l=2u
X4 fold_in inn tail_n vss sg13_hv_nmos w=10u l=2u
X5 vdd psource fold_out vdd sg13_hv_pmos w=6.5u l=2u
X6 fold_in psource vdd vdd sg13_hv_pmos w=6.5u l=2u
X7 vss mirror_gate mirror_out vss sg13_hv_nmos w=10u l=6u
X8 mirror_in mirror_gate vss vss sg13_hv_nmos w=10u l=6u
X9 stage1 pcas fold_out vdd sg13_hv_pmos w=10u l=0.5u
X10 mirror_out ncas stage1 vss sg13_hv_nmos w=10u l=2u
X11 vdd ptail tail_p vdd sg13_hv_pmos w=10u l=2u
X12 tail_p tail_p tail_p tail_p sg13_hv_pmos w=10u l=1.5u
.ends core

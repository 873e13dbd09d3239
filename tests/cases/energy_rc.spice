* energy_rc.spice  a node of known capacitance, for the C V squared count
.subckt rc IN OUT VDD VSS
R1 IN mid 1k
C1 mid VSS 10f
C2 mid OUT 5f
X1 OUT mid VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rc

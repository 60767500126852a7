.subckt noise_load out vss
* 3 pF on an integrator output narrows the noise bandwidth of its ota in both phases
xload_1 out vss cap_cmim w=31.6u l=31.6u
xload_2 out vss cap_cmim w=31.6u l=31.6u
.ends noise_load

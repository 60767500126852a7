.subckt c2_array top bottom
* 31.6 units sets f0 to 1000.5 Hz with the 5-unit coupling branches
xunit1 top bottom cap_cmim w=15.275u l=15.275u
xunit2 top bottom cap_cmim w=15.275u l=15.275u
xunit3 top bottom cap_cmim w=15.275u l=15.275u
xunit4 top bottom cap_cmim w=15.275u l=15.275u
xunit5 top bottom cap_cmim w=15.275u l=15.275u
xunit6 top bottom cap_cmim w=15.275u l=15.275u
xunit7 top bottom cap_cmim w=15.275u l=15.275u
xunit8 top bottom cap_cmim w=15.275u l=15.275u
xunit9 top bottom cap_cmim w=15.275u l=15.275u
xunit10 top bottom cap_cmim w=15.275u l=15.275u
xunit11 top bottom cap_cmim w=15.275u l=15.275u
xunit12 top bottom cap_cmim w=15.275u l=15.275u
xunit13 top bottom cap_cmim w=15.275u l=15.275u
xunit14 top bottom cap_cmim w=15.275u l=15.275u
xunit15 top bottom cap_cmim w=15.275u l=15.275u
xunit16 top bottom cap_cmim w=15.275u l=15.275u
xunit17 top bottom cap_cmim w=15.275u l=15.275u
xunit18 top bottom cap_cmim w=15.275u l=15.275u
xunit19 top bottom cap_cmim w=15.275u l=15.275u
xunit20 top bottom cap_cmim w=15.275u l=15.275u
xunit21 top bottom cap_cmim w=15.275u l=15.275u
xunit22 top bottom cap_cmim w=15.275u l=15.275u
xunit23 top bottom cap_cmim w=15.275u l=15.275u
xunit24 top bottom cap_cmim w=15.275u l=15.275u
xunit25 top bottom cap_cmim w=15.275u l=15.275u
xunit26 top bottom cap_cmim w=15.275u l=15.275u
xunit27 top bottom cap_cmim w=15.275u l=15.275u
xunit28 top bottom cap_cmim w=15.275u l=15.275u
xunit29 top bottom cap_cmim w=15.275u l=15.275u
xunit30 top bottom cap_cmim w=15.275u l=15.275u
xunit31 top bottom cap_cmim w=15.275u l=15.275u
xfraction top bottom cap_cmim w=11.832u l=11.832u
.ends c2_array

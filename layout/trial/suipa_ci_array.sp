* capacitor array of the first integrator alone: two units for each path CI1 and sixteen for CF1; the dummies are shorted and left out
.subckt suipa_ci_array right0 right1 right2 right3 right4 right5 right6 right7 vg vss fb1 left0 left1 left2 left3 left4 left5 left6 left7
xc0 right0 left0 cap_cmim w=8.13u l=8.13u
xc1 right0 left0 cap_cmim w=8.13u l=8.13u
xc2 right1 left1 cap_cmim w=8.13u l=8.13u
xc3 right1 left1 cap_cmim w=8.13u l=8.13u
xc4 right2 left2 cap_cmim w=8.13u l=8.13u
xc5 right2 left2 cap_cmim w=8.13u l=8.13u
xc6 right3 left3 cap_cmim w=8.13u l=8.13u
xc7 right3 left3 cap_cmim w=8.13u l=8.13u
xc8 right4 left4 cap_cmim w=8.13u l=8.13u
xc9 right4 left4 cap_cmim w=8.13u l=8.13u
xc10 right5 left5 cap_cmim w=8.13u l=8.13u
xc11 right5 left5 cap_cmim w=8.13u l=8.13u
xc12 right6 left6 cap_cmim w=8.13u l=8.13u
xc13 right6 left6 cap_cmim w=8.13u l=8.13u
xc14 right7 left7 cap_cmim w=8.13u l=8.13u
xc15 right7 left7 cap_cmim w=8.13u l=8.13u
xc16 vg fb1 cap_cmim w=8.13u l=8.13u
xc17 vg fb1 cap_cmim w=8.13u l=8.13u
xc18 vg fb1 cap_cmim w=8.13u l=8.13u
xc19 vg fb1 cap_cmim w=8.13u l=8.13u
xc20 vg fb1 cap_cmim w=8.13u l=8.13u
xc21 vg fb1 cap_cmim w=8.13u l=8.13u
xc22 vg fb1 cap_cmim w=8.13u l=8.13u
xc23 vg fb1 cap_cmim w=8.13u l=8.13u
xc24 vg fb1 cap_cmim w=8.13u l=8.13u
xc25 vg fb1 cap_cmim w=8.13u l=8.13u
xc26 vg fb1 cap_cmim w=8.13u l=8.13u
xc27 vg fb1 cap_cmim w=8.13u l=8.13u
xc28 vg fb1 cap_cmim w=8.13u l=8.13u
xc29 vg fb1 cap_cmim w=8.13u l=8.13u
xc30 vg fb1 cap_cmim w=8.13u l=8.13u
xc31 vg fb1 cap_cmim w=8.13u l=8.13u
.ends suipa_ci_array

# Input PMOS exactly at the 0.35 um minimum, constant PMOS too
kit: sky130A
vdd: 1.2
fref: 100.0e6

cell:
  input_n:  {w: 0.44, l: 0.15, nf: 1}
  input_p:  {w: 0.46, l: 0.35, nf: 1}
  starve_n: {w: 0.5, l: 1.0, nf: 1}
  starve_p: {w: 1.5, l: 1.1, nf: 1}
  const_n:  {w: 0.42, l: 1.2, nf: 3}
  const_p:  {w: 0.48, l: 0.35, nf: 4}

buffer:
  inv1_n: {w: 0.43, l: 0.15, nf: 1}
  inv1_p: {w: 0.45, l: 0.35, nf: 1}
  inv2_n: {w: 0.47, l: 0.16, nf: 1}
  inv2_p: {w: 0.49, l: 0.36, nf: 2}

bias:
  diode_n:  {w: 0.52, l: 1.0, nf: 1}
  mirror_n: {w: 0.54, l: 1.0, nf: 1}
  diode_p:  {w: 0.56, l: 1.0, nf: 2}

lines:
  vcdl16: {cells: 16, dummies: 2}
  vcdl15: {cells: 15, dummies: 2}

# Unbalanced braces and a tab-indented line
kit: sky130A
vdd: 1.2
cell:
  input_n:  {w: 0.44, l: 0.15, nf: 1
	input_p:  {w: 0.46, l: 0.35, nf: 1}

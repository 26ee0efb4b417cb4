# Unbalanced braces and a tab-indented line
kit: sky130A
vdd: 1.2
devices:
  clock_p:  {w: 0.42, l: 0.35, nf: 1
	clock_n:  {w: 0.42, l: 0.15, nf: 1}

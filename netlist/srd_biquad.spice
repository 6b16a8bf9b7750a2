* Second-order section
.subckt srd_biquad vdd vss in v1 v2 en en_b range range_b vn1 vn2 vp1 vp2 vlim i0u i0v1 i0v2 x2 y2

* converters for U, V1 and V2
xcu vss in du en sq_input
xc1 vss v1 d1 en sq_input
xc2 vss v2 d2 en sq_input

* converter currents into the loops, V2 also sources its Ix into both nodes
xpu vdd vss du gu vdd vdd vp1 vp2 vn1 vn2 vlim en ls_mirror_p
xp1 vdd vss d1 g1 vdd vdd vp1 vp2 vn1 vn2 vlim en ls_mirror_p
xp2 vdd vss d2 g2 v1 v2 vp1 vp2 vn1 vn2 vlim en ls_mirror_p

* square-root cells: U and V1 source 2 Iy into their nodes, V2 feeds the sinks of both
xsu vdd vss gu i0u n1 vss vdd v1 vdd en sqrt_cell
xs1 vdd vss g1 i0v1 n2 vss vdd v2 vdd en sqrt_cell
xs2 vdd vss g2 i0v2 x2 y2 y2 n1 n2 en sqrt_cell

* node sinks
xn1 vdd vss n1 c1 v1 vn1 vn2 vp1 en_b ls_mirror_n
xn2 vdd vss n2 c2 v2 vn1 vn2 vp1 en_b ls_mirror_n

* state capacitors
xk1 vdd vss v1 range range_b vp1 state_cap
xk2 vdd vss v2 range range_b vp1 state_cap

.ends srd_biquad

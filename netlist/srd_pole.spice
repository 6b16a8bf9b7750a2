* First-order section with output buffer
.subckt srd_pole vdd vss v3 out en en_b range range_b vn1 vn2 vp1 vp2 vlim i0vo n3

* converter reads out, so the buffer sits inside the loop
xco vss out do en sq_input
xpo vdd vss do go v3 vdd vp1 vp2 vn1 vn2 vlim en ls_mirror_p
xso vdd vss go i0vo vss n3 n3 vdd vdd en sqrt_cell

* node sink, also fed by the V2 cell's Ix
xn3 vdd vss n3 v3 v3 vn1 vn2 vp1 en_b ls_mirror_n

* state capacitor and buffer
xk3 vdd vss v3 range range_b vp1 pole_cap
xbuf vdd vss v3 out en_b vp1 out_buffer

* estimated wire loads
xw1 v3 vss cparasitic c=40f
xw2 n3 vss cparasitic c=20f
xw3 go vss cparasitic c=5f
xw4 do vss cparasitic c=5f
xw5 i0vo vss cparasitic c=5f
xw6 out vss cparasitic c=20f
.ends srd_pole

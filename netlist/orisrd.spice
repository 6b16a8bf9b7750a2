* orisrd top level
.include srd_biquad.spice
.include srd_pole.spice

.subckt orisrd vdd vss in out range en

* control and bias
xctl vdd vss range en range_b en_b ctl
xbias vdd vss en en_b ib_i0 ib_ls bgood cgm_bias
xi0 vdd vss ib_i0 en en_b range range_b i0u i0v1 i0v2 i0vo isrv4 isrv2 i0_mirror
xls vdd vss en en_b ib_ls vn1 vn2 vp1 vp2 vlim ls_bias

* signal path
xbq vdd vss in v1 v2 run run_b range range_b vn1 vn2 vp1 vp2 vlim i0u i0v1 i0v2 n3 v3 srd_biquad
xpole vdd vss v3 out run run_b range range_b vn1 vn2 vp1 vp2 vlim i0vo n3 srd_pole

* path enabled once the bias lines are up, its states tied to in a little longer
xhold vdd vss in v1 v2 v3 bgood vp1 vn1 run run_b release state_hold

* DC servo into node V1, released with the states once the supply clears the path's headroom
xvdet vdd vss ib_i0 vok vdd_detect
xservo vdd vss in out v1 en release range range_b isrv4 isrv2 vok dc_servo

* estimated wire loads of the control and bias nets
xw1 range_b vss cparasitic c=10f
xw2 en_b vss cparasitic c=10f
xw14 run_b vss cparasitic c=10f
xw15 run vss cparasitic c=10f
xw3 bgood vss cparasitic c=10f
xw4 ib_i0 vss cparasitic c=5f
xw5 ib_ls vss cparasitic c=5f
xw6 vn1 vss cparasitic c=20f
xw7 vn2 vss cparasitic c=20f
xw8 vp1 vss cparasitic c=20f
xw9 vp2 vss cparasitic c=20f
xw10 vlim vss cparasitic c=10f
xw11 isrv4 vss cparasitic c=5f
xw12 isrv2 vss cparasitic c=5f
xw13 vok vss cparasitic c=5f
.ends orisrd

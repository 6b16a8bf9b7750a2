* Ideal orisrd for the bench tests
.subckt standin_bias vdd vss on
* close the bias core's loop with ideal mirrors
* The unit and K devices and the resistor are those of cgm_bias, with the K
* devices' drains on their gates as in the benches' replica, so node c settles
* where Ib R = VGS(unit) - VGS(K) and the alive ratio reads 1 at alive_scale=1.
* Node u is fed twice the resistor current, half of it for the K devices.
fu vss u vsense 2
xunit u u vss vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk1 u u c vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk2 u u c vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk3 u u c vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk4 u u c vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
vsense c r0 0
xr1 r0 r1 vss rppd w=0.5u l=91.15u b=0
xr2 r1 r2 vss rppd w=0.5u l=91.15u b=0
xr3 r2 r3 vss rppd w=0.5u l=91.15u b=0
xr4 r3 r4 vss rppd w=0.5u l=91.15u b=0
xr5 r4 r5 vss rppd w=0.5u l=91.15u b=0
xr6 r5 r6 vss rppd w=0.5u l=91.15u b=0
xr7 r6 r7 vss rppd w=0.5u l=91.15u b=0
xr8 r7 r8 vss rppd w=0.5u l=91.15u b=0
xr9 r8 r9 vss rppd w=0.5u l=91.15u b=0
xr10 r9 r10 vss rppd w=0.5u l=91.15u b=0
xr11 r10 r11 vss rppd w=0.5u l=91.15u b=0
xr12 r11 r12 vss rppd w=0.5u l=91.15u b=0
xr13 r12 r13 vss rppd w=0.5u l=91.15u b=0
xr14 r13 r14 vss rppd w=0.5u l=91.15u b=0
xr15 r14 r15 vss rppd w=0.5u l=91.15u b=0
xr16 r15 vss vss rppd w=0.5u l=91.15u b=0
bnr nr vss v = v(on)*v(c)*alive_scale
rnr nr vss 1meg
.ends standin_bias

* seed the stand-in away from its zero-current state
.nodeset v(xdut.xbias.u)=1.64 v(xdut.xbias.c)=0.39

.subckt orisrd vdd vss in out range en
.param cst=3p gmhi={6.283185307*100k*3p} gmlo={6.283185307*25k*3p} vsg=0.8
bon on vss v = (0.5+0.5*tanh(20*(v(en,vss)-v(vdd,vss)/2)))*(0.5+0.5*tanh(20*(v(vdd,vss)-2.2)))
bsel sel vss v = 0.5+0.5*tanh(20*(v(range,vss)-v(vdd,vss)/2))
bg gsel vss v = v(on)*(gmlo+(gmhi-gmlo)*v(sel))
rsel sel vss 1meg
ron on vss 1meg
rg gsel vss 1meg
xbias vdd vss on standin_bias
bidd vdd vss i = 1n + v(on)*(25u + 15u*v(sel))
b1 vss v1 i = v(gsel)*(v(in)-v(v2))
b2 vss v2 i = v(gsel)*(v(v1)-v(v2))
b3 vss v3 i = v(gsel)*(v(v2)-v(out)+0.004)
c1 v1 vss {cst}
c2 v2 vss {cst}
c3 v3 vss {cst}
r1 v1 vss 1e12
r2 v2 vss 1e12
r3 v3 vss 1e12
bo ob vss v = v(on)*(v(v3)+vsg)
ro ob out 20k
.ends orisrd

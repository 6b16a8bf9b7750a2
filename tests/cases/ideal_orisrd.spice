* Ideal orisrd for the bench tests
.subckt standin_bias vdd vss on
* V(nr) as the bias formula gives it, scaled by alive_scale
.param vnr_nom={1/(2*beta_unit*rsh_rppd*bias_squares)}
bnr nr vss v = v(on)*vnr_nom*alive_scale
rnr nr vss 1meg
.ends standin_bias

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

* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6043+2.3788*vdd-0.2074*vdd*vdd-0.8178*(vin-1.3) : -1.9948+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7382+2.4780*vdd-0.2252*vdd*vdd-0.8318*(vin-1.3) : -2.1942+0.8095*vdd+0.0695*vdd*vdd-0.8340*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6989+2.4531*vdd-0.2212*vdd*vdd-0.8349*(vin-1.3) : -2.1162+0.7603*vdd+0.0773*vdd*vdd-0.8408*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7851-0.4219*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3) : 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0449+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0147+0.6940*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4561-0.1170*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3) : 1.5319-0.1756*vdd+0.0318*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4075-0.0863*vdd+0.0162*vdd*vdd+1.0210*(vin-1.3) : 1.4357-0.1150*vdd+0.0223*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3) : -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3) : 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.8275+1.0545*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3) : 0.8275+1.0545*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -3.4434+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3) : -3.4434+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -4.6367+2.0367*vdd-0.0816*vdd*vdd+0.0000*(vin-1.3) : -4.6367+2.0367*vdd-0.0816*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.7022-1.7430*vdd+0.3024*vdd*vdd+0.0000*(vin-1.3) : 2.7022-1.7430*vdd+0.3024*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.5333-1.6341*vdd+0.2835*vdd*vdd+0.0000*(vin-1.3) : 2.5333-1.6341*vdd+0.2835*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 2.3645-1.5251*vdd+0.2646*vdd*vdd+0.0000*(vin-1.3) : 2.3645-1.5251*vdd+0.2646*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 2.1956-1.4162*vdd+0.2457*vdd*vdd+0.0000*(vin-1.3) : 2.1956-1.4162*vdd+0.2457*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 2.0267-1.3072*vdd+0.2268*vdd*vdd+0.0000*(vin-1.3) : 2.0267-1.3072*vdd+0.2268*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.8578-1.1983*vdd+0.2079*vdd*vdd+0.0000*(vin-1.3) : 1.8578-1.1983*vdd+0.2079*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.6889-1.0894*vdd+0.1890*vdd*vdd+0.0000*(vin-1.3) : 1.6889-1.0894*vdd+0.1890*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.5200-0.9804*vdd+0.1701*vdd*vdd+0.0000*(vin-1.3) : 1.5200-0.9804*vdd+0.1701*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.3511-0.8715*vdd+0.1512*vdd*vdd+0.0000*(vin-1.3) : 1.3511-0.8715*vdd+0.1512*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 1.1822-0.7626*vdd+0.1323*vdd*vdd+0.0000*(vin-1.3) : 1.1822-0.7626*vdd+0.1323*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 1.0133-0.6536*vdd+0.1134*vdd*vdd+0.0000*(vin-1.3) : 1.0133-0.6536*vdd+0.1134*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.8444-0.5447*vdd+0.0945*vdd*vdd+0.0000*(vin-1.3) : 0.8444-0.5447*vdd+0.0945*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.6756-0.4357*vdd+0.0756*vdd*vdd+0.0000*(vin-1.3) : 0.6756-0.4357*vdd+0.0756*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.5067-0.3268*vdd+0.0567*vdd*vdd+0.0000*(vin-1.3) : 0.5067-0.3268*vdd+0.0567*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.3378-0.2179*vdd+0.0378*vdd*vdd+0.0000*(vin-1.3) : 0.3378-0.2179*vdd+0.0378*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1689-0.1089*vdd+0.0189*vdd*vdd+0.0000*(vin-1.3) : 0.1689-0.1089*vdd+0.0189*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.1421+0.6983*vdd-0.1010*vdd*vdd+0.0000*(vin-1.3) : -1.1421+0.6983*vdd-0.1010*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7123+0.4350*vdd-0.0627*vdd*vdd+0.0000*(vin-1.3) : -0.7123+0.4350*vdd-0.0627*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3351+0.2044*vdd-0.0294*vdd*vdd+0.0000*(vin-1.3) : -0.3351+0.2044*vdd-0.0294*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -1.6386+1.0030*vdd-0.1456*vdd*vdd+0.0000*(vin-1.3) : -1.6386+1.0030*vdd-0.1456*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0182-0.0118*vdd+0.0020*vdd*vdd+0.0000*(vin-1.3) : 0.0182-0.0118*vdd+0.0020*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 6.2084-3.2269*vdd+0.5196*vdd*vdd+0.0000*(vin-1.3) : 6.2084-3.2269*vdd+0.5196*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn_copy)={range_hi ? 6.2618-3.1930*vdd+0.5075*vdd*vdd+0.0000*(vin-1.3) : 6.2618-3.1930*vdd+0.5075*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vp)={range_hi ? -5.9435+4.0766*vdd-0.5028*vdd*vdd+0.0000*(vin-1.3) : -5.9435+4.0766*vdd-0.5028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr5.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr6.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr7.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr8.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr9.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr10.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr11.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr12.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr13.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr14.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr15.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.xr16.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5867+0.3169*vdd-0.0957*vdd*vdd-0.1088*(vin-1.3) : 0.8246+0.1647*vdd-0.0694*vdd*vdd-0.1188*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5833+0.3198*vdd-0.0963*vdd*vdd-0.1095*(vin-1.3) : 0.8169+0.1712*vdd-0.0706*vdd*vdd-0.1197*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0602+0.2242*vdd+0.1605*vdd*vdd-0.1831*(vin-1.3) : -0.1068+0.2558*vdd+0.1552*vdd*vdd-0.1837*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0443+0.2141*vdd+0.1621*vdd*vdd-0.1838*(vin-1.3) : -0.0767+0.2367*vdd+0.1582*vdd*vdd-0.1848*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0314+0.1627*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0314+0.1627*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.3668+3.0416*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0178*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.3669+3.0416*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.3669+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0451+0.6746*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0151+0.6938*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0452+0.6744*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0164+0.6928*vdd-0.1566*vdd*vdd+0.0060*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3489+0.4156*vdd+0.1121*vdd*vdd-0.1317*(vin-1.3) : -0.3638+0.4263*vdd+0.1102*vdd*vdd-0.1321*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3419+0.4111*vdd+0.1128*vdd*vdd-0.1322*(vin-1.3) : -0.3501+0.4177*vdd+0.1116*vdd*vdd-0.1332*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3) : -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4348-0.1032*vdd+0.0185*vdd*vdd+1.0132*(vin-1.3) : 1.5321-0.1757*vdd+0.0318*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5309+0.3732*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4561-0.1170*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3) : 1.5321-0.1757*vdd+0.0318*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.7253-0.1188*vdd-0.0193*vdd*vdd+1.0149*(vin-1.3) : 20.7974-13.3892*vdd+2.2259*vdd*vdd+0.9722*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.8134-0.1771*vdd-0.0095*vdd*vdd+1.0117*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3865-0.0726*vdd+0.0137*vdd*vdd+1.0170*(vin-1.3) : 1.4358-0.1151*vdd+0.0223*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5309+0.3731*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.4075-0.0863*vdd+0.0162*vdd*vdd+1.0210*(vin-1.3) : 1.4358-0.1151*vdd+0.0223*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6768-0.0881*vdd-0.0242*vdd*vdd+1.0187*(vin-1.3) : 20.7033-13.3299*vdd+2.2165*vdd*vdd+0.9801*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7654-0.1468*vdd-0.0143*vdd*vdd+1.0155*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8931+0.1647*vdd-0.0555*vdd*vdd+0.2727*(vin-1.3) : 0.2449+0.5788*vdd-0.1263*vdd*vdd+0.2912*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.9018+0.1574*vdd-0.0541*vdd*vdd+0.2743*(vin-1.3) : 0.2629+0.5637*vdd-0.1234*vdd*vdd+0.2936*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2702-0.0036*vdd+0.1911*vdd*vdd-0.5001*(vin-1.3) : 0.2308+0.0264*vdd+0.1856*vdd*vdd-0.5015*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2939-0.0187*vdd+0.1935*vdd*vdd-0.5020*(vin-1.3) : 0.2780-0.0033*vdd+0.1903*vdd*vdd-0.5055*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0544+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3) : 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3716+1.7408*vdd-0.1129*vdd*vdd-0.4159*(vin-1.3) : -1.0999+0.9067*vdd+0.0344*vdd*vdd-0.4171*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3503+1.7273*vdd-0.1108*vdd*vdd-0.4170*(vin-1.3) : -1.0599+0.8815*vdd+0.0384*vdd*vdd-0.4201*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.3046+1.6912*vdd-0.1041*vdd*vdd-0.4089*(vin-1.3) : -1.0001+0.8321*vdd+0.0478*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7849-0.4217*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3) : 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3) : 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.1220+1.5645*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3) : -2.1220+1.5645*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3) : -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3) : 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3)}

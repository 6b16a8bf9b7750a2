* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6043+2.3788*vdd-0.2074*vdd*vdd-0.8178*(vin-1.3) : -1.9948+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7382+2.4780*vdd-0.2252*vdd*vdd-0.8318*(vin-1.3) : -2.1942+0.8095*vdd+0.0695*vdd*vdd-0.8340*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6989+2.4531*vdd-0.2212*vdd*vdd-0.8349*(vin-1.3) : -2.1162+0.7603*vdd+0.0773*vdd*vdd-0.8408*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -4.6074+2.3813*vdd-0.2079*vdd*vdd-0.8175*(vin-1.3) : -2.0475+0.6957*vdd+0.0904*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7851-0.4219*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3) : 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.6363+0.5723*vdd+0.1172*vdd*vdd+0.0000*(vin-1.3) : -0.1540+0.2545*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? -0.1539+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3) : 0.4992-0.1775*vdd+0.2524*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0449+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0147+0.6940*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.release)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4561-0.1170*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3) : 1.5319-0.1756*vdd+0.0318*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4075-0.0863*vdd+0.0162*vdd*vdd+1.0210*(vin-1.3) : 1.4357-0.1150*vdd+0.0223*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.1885-0.7577*vdd+0.1762*vdd*vdd+1.0012*(vin-1.3) : 1.4366-0.9213*vdd+0.2051*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3) : -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3) : 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.8275+1.0545*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3) : 0.8275+1.0545*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vok)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xhold.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.r3)={range_hi ? -8.1326+5.0375*vdd-0.6719*vdd*vdd+0.9859*(vin-1.3) : -8.1318+5.0370*vdd-0.6718*vdd*vdd+0.9859*(vin-1.3)}
.nodeset v(xdut.xhold.ramp)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.release_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.rs)={range_hi ? -4.6007+2.8719*vdd-0.4021*vdd*vdd+0.0001*(vin-1.3) : -4.6002+2.8716*vdd-0.4021*vdd*vdd+0.0001*(vin-1.3)}
.nodeset v(xdut.xhold.settle)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xcsm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xctm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7849-0.4217*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3) : 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3) : 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.1220+1.5645*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3) : -2.1220+1.5645*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3) : -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3) : 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? 0.0287+0.1645*vdd+0.1704*vdd*vdd-0.1804*(vin-1.3) : 0.0042+0.1804*vdd+0.1678*vdd*vdd-0.1802*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -4.3669+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3636-0.0414*vdd+0.0069*vdd*vdd+1.0025*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3201+0.3951*vdd+0.1157*vdd*vdd-0.1296*(vin-1.3) : -0.3296+0.4014*vdd+0.1146*vdd*vdd-0.1296*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.1770-0.7459*vdd+0.1737*vdd*vdd+0.9946*(vin-1.3) : 1.4366-0.9213*vdd+0.2051*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.5373+0.3708*vdd-0.1008*vdd*vdd-0.0021*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.4634-0.7609*vdd+0.1359*vdd*vdd+0.9976*(vin-1.3) : 27.6894-17.6724*vdd+2.8433*vdd*vdd+0.5406*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.6268-0.8483*vdd+0.1491*vdd*vdd+0.8739*(vin-1.3) : -0.0025+1.0016*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.1885-0.7577*vdd+0.1762*vdd*vdd+1.0012*(vin-1.3) : 1.4366-0.9213*vdd+0.2051*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.1770-0.7459*vdd+0.1737*vdd*vdd+0.9946*(vin-1.3) : 1.4366-0.9213*vdd+0.2051*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.8813+0.1736*vdd-0.0571*vdd*vdd+0.2711*(vin-1.3) : 0.2436+0.5806*vdd-0.1267*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.8813+0.1736*vdd-0.0571*vdd*vdd+0.2711*(vin-1.3) : 0.2436+0.5806*vdd-0.1267*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3480-0.0615*vdd+0.2015*vdd*vdd-0.4918*(vin-1.3) : 0.3181-0.0417*vdd+0.1982*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3480-0.0615*vdd+0.2015*vdd*vdd-0.4918*(vin-1.3) : 0.3181-0.0417*vdd+0.1982*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -2.3055+1.6922*vdd-0.1043*vdd*vdd-0.4086*(vin-1.3) : -1.0261+0.8496*vdd+0.0449*vdd*vdd-0.4088*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -4.6074+2.3813*vdd-0.2079*vdd*vdd-0.8175*(vin-1.3) : -2.0475+0.6957*vdd+0.0904*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.xservo.cmp)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_b)={range_hi ? 0.0001-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0001-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_x)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cpx)={range_hi ? 0.8803+0.2995*vdd-0.0523*vdd*vdd+0.9627*(vin-1.3) : 2.1147-0.5078*vdd+0.0810*vdd*vdd+0.9578*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0033+1.0020*vdd-0.0003*vdd*vdd-0.0001*(vin-1.3) : -0.0009+1.0005*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0018-0.0012*vdd+0.0002*vdd*vdd-0.0001*(vin-1.3) : 0.0005-0.0003*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0245+1.0156*vdd-0.0025*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0169*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0206-0.0131*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : 0.0391-0.0249*vdd+0.0039*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4480+2.9587*vdd-0.2500*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -4.4373+2.9519*vdd-0.2489*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3006-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3006-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd-0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -1.1745+1.4887*vdd-0.3020*vdd*vdd-0.0004*(vin-1.3) : -1.4256+1.6620*vdd-0.3361*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -1.1743+1.4885*vdd-0.3020*vdd*vdd-0.0003*(vin-1.3) : -1.4252+1.6616*vdd-0.3360*vdd*vdd-0.0014*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? -0.1504+1.8226*vdd-0.3724*vdd*vdd+0.9997*(vin-1.3) : -0.5344+2.0812*vdd-0.4206*vdd*vdd+0.9987*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? -0.1504+1.8226*vdd-0.3724*vdd*vdd+0.9997*(vin-1.3) : -0.5344+2.0812*vdd-0.4206*vdd*vdd+0.9987*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? -0.1526+1.8240*vdd-0.3726*vdd*vdd+0.9997*(vin-1.3) : -0.5362+2.0824*vdd-0.4208*vdd*vdd+0.9986*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? -0.1526+1.8240*vdd-0.3726*vdd*vdd+0.9997*(vin-1.3) : -0.5362+2.0824*vdd-0.4208*vdd*vdd+0.9986*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.2001+1.1304*vdd-0.0238*vdd*vdd+0.0000*(vin-1.3) : -0.1208+1.0795*vdd-0.0150*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.5298+1.0853*vdd-0.2293*vdd*vdd+0.0000*(vin-1.3) : -0.9532+1.3637*vdd-0.2799*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.3049-0.0034*vdd+0.0006*vdd*vdd+1.0003*(vin-1.3) : 1.3652-0.0434*vdd+0.0072*vdd*vdd+1.0004*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.px)={range_hi ? 0.9234-0.4647*vdd+0.3066*vdd*vdd+0.0005*(vin-1.3) : 1.1939-0.6517*vdd+0.3437*vdd*vdd+0.0017*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3002-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? -0.0746+1.7712*vdd-0.3621*vdd*vdd+0.9997*(vin-1.3) : -0.4669+2.0351*vdd-0.4112*vdd*vdd+0.9987*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? -0.0759+1.7721*vdd-0.3623*vdd*vdd+0.9997*(vin-1.3) : -0.4680+2.0358*vdd-0.4113*vdd*vdd+0.9987*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 1.4985-0.2376*vdd+0.0040*vdd*vdd-0.0064*(vin-1.3) : 0.8082+0.2037*vdd-0.0726*vdd*vdd-0.0055*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4654-0.1229*vdd+0.0220*vdd*vdd+1.0175*(vin-1.3) : 8.5993-4.0067*vdd+0.6673*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 1.5039-0.2411*vdd+0.0046*vdd*vdd-0.0064*(vin-1.3) : 8.5993-4.0067*vdd+0.6673*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 7.8747-3.5207*vdd+0.5817*vdd*vdd+0.9811*(vin-1.3) : 8.5990-4.0065*vdd+0.6673*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -1.2544+1.5423*vdd-0.3126*vdd*vdd-0.0004*(vin-1.3) : -1.5010+1.7130*vdd-0.3463*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.8891+3.5224*vdd-0.7104*vdd*vdd-0.0010*(vin-1.3) : -3.6403+4.0341*vdd-0.8067*vdd*vdd-0.0034*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? -0.0246+1.7383*vdd-0.3566*vdd*vdd+0.9986*(vin-1.3) : -0.4527+2.0258*vdd-0.4096*vdd*vdd+0.9984*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? -0.0086+1.7279*vdd-0.3549*vdd*vdd+0.9982*(vin-1.3) : -0.4463+2.0216*vdd-0.4089*vdd*vdd+0.9982*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tf2)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl2)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.9614+0.2472*vdd-0.0439*vdd*vdd+0.9647*(vin-1.3) : 0.7360+0.4088*vdd-0.0722*vdd*vdd+0.9581*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.9614+0.2472*vdd-0.0439*vdd*vdd+0.9647*(vin-1.3) : 0.7360+0.4088*vdd-0.0722*vdd*vdd+0.9581*(vin-1.3)}
.nodeset v(xdut.xservo.xccomp.1)={range_hi ? 0.9234-0.4647*vdd+0.3066*vdd*vdd+0.0005*(vin-1.3) : 1.1939-0.6517*vdd+0.3437*vdd*vdd+0.0017*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd-0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3006-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.9614+0.2472*vdd-0.0439*vdd*vdd+0.9647*(vin-1.3) : 0.7360+0.4088*vdd-0.0722*vdd*vdd+0.9581*(vin-1.3)}
.nodeset v(xdut.xservo.xctf.1)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xctf2.1)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.foot)={range_hi ? -0.0024+0.0012*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0024+0.0012*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.mirror)={range_hi ? -2.5504+1.8350*vdd-0.1073*vdd*vdd+0.0000*(vin-1.3) : -2.5504+1.8350*vdd-0.1073*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.ok_b)={range_hi ? -0.1341+0.0647*vdd-0.0060*vdd*vdd+0.0000*(vin-1.3) : -0.1341+0.0647*vdd-0.0060*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.over)={range_hi ? -0.3850+1.2450*vdd-0.0389*vdd*vdd+0.0000*(vin-1.3) : -0.3851+1.2450*vdd-0.0389*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r1)={range_hi ? 2.2371-1.4439*vdd+0.2505*vdd*vdd+0.0000*(vin-1.3) : 2.2371-1.4439*vdd+0.2505*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r2)={range_hi ? 2.0781-1.3413*vdd+0.2327*vdd*vdd+0.0000*(vin-1.3) : 2.0781-1.3413*vdd+0.2327*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r3)={range_hi ? 1.9191-1.2387*vdd+0.2149*vdd*vdd+0.0000*(vin-1.3) : 1.9192-1.2387*vdd+0.2149*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r4)={range_hi ? 1.7602-1.1361*vdd+0.1971*vdd*vdd+0.0000*(vin-1.3) : 1.7602-1.1361*vdd+0.1971*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r5)={range_hi ? 1.6012-1.0336*vdd+0.1793*vdd*vdd+0.0000*(vin-1.3) : 1.6012-1.0336*vdd+0.1793*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r6)={range_hi ? 1.4422-0.9310*vdd+0.1615*vdd*vdd+0.0000*(vin-1.3) : 1.4422-0.9310*vdd+0.1615*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r7)={range_hi ? 1.2832-0.8284*vdd+0.1437*vdd*vdd+0.0000*(vin-1.3) : 1.2833-0.8284*vdd+0.1437*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r8)={range_hi ? 1.1243-0.7258*vdd+0.1259*vdd*vdd+0.0000*(vin-1.3) : 1.1243-0.7258*vdd+0.1259*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r9)={range_hi ? 0.9653-0.6232*vdd+0.1081*vdd*vdd+0.0000*(vin-1.3) : 0.9653-0.6232*vdd+0.1081*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r10)={range_hi ? 0.8063-0.5206*vdd+0.0903*vdd*vdd-0.0000*(vin-1.3) : 0.8063-0.5206*vdd+0.0903*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r11)={range_hi ? 0.6474-0.4180*vdd+0.0725*vdd*vdd-0.0000*(vin-1.3) : 0.6474-0.4180*vdd+0.0725*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r12)={range_hi ? 0.4884-0.3154*vdd+0.0547*vdd*vdd+0.0000*(vin-1.3) : 0.4884-0.3154*vdd+0.0547*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r13)={range_hi ? 0.3294-0.2128*vdd+0.0369*vdd*vdd-0.0000*(vin-1.3) : 0.3294-0.2128*vdd+0.0369*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r14)={range_hi ? 0.1704-0.1102*vdd+0.0191*vdd*vdd+0.0000*(vin-1.3) : 0.1704-0.1102*vdd+0.0191*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r15)={range_hi ? 0.0115-0.0076*vdd+0.0013*vdd*vdd-0.0000*(vin-1.3) : 0.0115-0.0076*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.sink)={range_hi ? -0.1350+0.0654*vdd-0.0061*vdd*vdd+0.0000*(vin-1.3) : -0.1350+0.0654*vdd-0.0061*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.src)={range_hi ? 2.3961-1.5465*vdd+0.2683*vdd*vdd+0.0000*(vin-1.3) : 2.3961-1.5465*vdd+0.2683*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap1)={range_hi ? -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap2)={range_hi ? -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.under)={range_hi ? 3.2333-2.0384*vdd+0.3417*vdd*vdd+0.0000*(vin-1.3) : 3.2334-2.0384*vdd+0.3417*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr5.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr6.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr7.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr8.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr9.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr10.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr11.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr12.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr13.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr14.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr15.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.xr16.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}

* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6043+2.3788*vdd-0.2074*vdd*vdd-0.8178*(vin-1.3) : -1.9948+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7300+2.4728*vdd-0.2243*vdd*vdd-0.8318*(vin-1.3) : -2.1321+0.7695*vdd+0.0759*vdd*vdd-0.8340*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6907+2.4479*vdd-0.2204*vdd*vdd-0.8349*(vin-1.3) : -2.0535+0.7201*vdd+0.0837*vdd*vdd-0.8407*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -4.5994+2.3762*vdd-0.2071*vdd*vdd-0.8175*(vin-1.3) : -1.9869+0.6568*vdd+0.0967*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7851-0.4219*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3) : 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.6363+0.5723*vdd+0.1172*vdd*vdd+0.0000*(vin-1.3) : -0.1540+0.2545*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? -0.1539+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3) : 0.4992-0.1775*vdd+0.2524*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0449+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0140+0.6945*vdd-0.1569*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.release)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4461-0.1106*vdd+0.0200*vdd*vdd+1.0171*(vin-1.3) : 1.4558-0.1266*vdd+0.0240*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.3975-0.0798*vdd+0.0152*vdd*vdd+1.0210*(vin-1.3) : 1.3589-0.0656*vdd+0.0143*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.1787-0.7515*vdd+0.1752*vdd*vdd+1.0012*(vin-1.3) : 1.3623-0.8735*vdd+0.1974*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3) : -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3) : 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.8275+1.0544*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3) : 0.8275+1.0544*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vok)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -3.4434+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3) : -3.4434+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -4.6367+2.0367*vdd-0.0816*vdd*vdd+0.0000*(vin-1.3) : -4.6367+2.0367*vdd-0.0816*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.7022-1.7430*vdd+0.3024*vdd*vdd+0.0000*(vin-1.3) : 2.7022-1.7430*vdd+0.3024*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.5334-1.6341*vdd+0.2835*vdd*vdd+0.0000*(vin-1.3) : 2.5334-1.6341*vdd+0.2835*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 2.3645-1.5251*vdd+0.2646*vdd*vdd+0.0000*(vin-1.3) : 2.3645-1.5251*vdd+0.2646*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 2.1956-1.4162*vdd+0.2457*vdd*vdd+0.0000*(vin-1.3) : 2.1956-1.4162*vdd+0.2457*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 2.0267-1.3073*vdd+0.2268*vdd*vdd+0.0000*(vin-1.3) : 2.0267-1.3073*vdd+0.2268*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.8578-1.1983*vdd+0.2079*vdd*vdd+0.0000*(vin-1.3) : 1.8578-1.1983*vdd+0.2079*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.6889-1.0894*vdd+0.1890*vdd*vdd+0.0000*(vin-1.3) : 1.6889-1.0894*vdd+0.1890*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.5200-0.9804*vdd+0.1701*vdd*vdd+0.0000*(vin-1.3) : 1.5200-0.9804*vdd+0.1701*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.3511-0.8715*vdd+0.1512*vdd*vdd+0.0000*(vin-1.3) : 1.3511-0.8715*vdd+0.1512*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 1.1822-0.7626*vdd+0.1323*vdd*vdd+0.0000*(vin-1.3) : 1.1822-0.7626*vdd+0.1323*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 1.0133-0.6536*vdd+0.1134*vdd*vdd+0.0000*(vin-1.3) : 1.0133-0.6536*vdd+0.1134*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.8444-0.5447*vdd+0.0945*vdd*vdd+0.0000*(vin-1.3) : 0.8444-0.5447*vdd+0.0945*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.6756-0.4357*vdd+0.0756*vdd*vdd+0.0000*(vin-1.3) : 0.6756-0.4357*vdd+0.0756*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.5067-0.3268*vdd+0.0567*vdd*vdd+0.0000*(vin-1.3) : 0.5067-0.3268*vdd+0.0567*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.3378-0.2179*vdd+0.0378*vdd*vdd+0.0000*(vin-1.3) : 0.3378-0.2179*vdd+0.0378*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1689-0.1089*vdd+0.0189*vdd*vdd+0.0000*(vin-1.3) : 0.1689-0.1089*vdd+0.0189*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.1560+0.7138*vdd-0.1041*vdd*vdd+0.0000*(vin-1.3) : -1.1560+0.7138*vdd-0.1041*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7194+0.4437*vdd-0.0645*vdd*vdd+0.0000*(vin-1.3) : -0.7194+0.4437*vdd-0.0645*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3378+0.2081*vdd-0.0302*vdd*vdd+0.0000*(vin-1.3) : -0.3378+0.2081*vdd-0.0302*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -1.6636+1.0282*vdd-0.1505*vdd*vdd+0.0000*(vin-1.3) : -1.6636+1.0282*vdd-0.1505*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0182-0.0118*vdd+0.0020*vdd*vdd+0.0000*(vin-1.3) : 0.0182-0.0118*vdd+0.0020*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 6.2084-3.2269*vdd+0.5196*vdd*vdd+0.0000*(vin-1.3) : 6.2084-3.2269*vdd+0.5196*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5874+0.3165*vdd-0.0956*vdd*vdd-0.1088*(vin-1.3) : 0.8296+0.1615*vdd-0.0689*vdd*vdd-0.1188*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5843+0.3192*vdd-0.0962*vdd*vdd-0.1095*(vin-1.3) : 0.8254+0.1657*vdd-0.0698*vdd*vdd-0.1197*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0569+0.2221*vdd+0.1608*vdd*vdd-0.1831*(vin-1.3) : -0.0811+0.2393*vdd+0.1578*vdd*vdd-0.1837*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0409+0.2119*vdd+0.1624*vdd*vdd-0.1838*(vin-1.3) : -0.0507+0.2201*vdd+0.1609*vdd*vdd-0.1849*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.3669+3.0416*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.3669+3.0416*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.3670+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0451+0.6746*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0146+0.6941*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0452+0.6745*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0157+0.6933*vdd-0.1567*vdd*vdd+0.0060*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3474+0.4146*vdd+0.1123*vdd*vdd-0.1317*(vin-1.3) : -0.3526+0.4191*vdd+0.1114*vdd*vdd-0.1321*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3405+0.4102*vdd+0.1130*vdd*vdd-0.1322*(vin-1.3) : -0.3388+0.4104*vdd+0.1128*vdd*vdd-0.1332*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3) : -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4248-0.0968*vdd+0.0175*vdd*vdd+1.0132*(vin-1.3) : 1.4559-0.1267*vdd+0.0240*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5309+0.3732*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4461-0.1106*vdd+0.0200*vdd*vdd+1.0171*(vin-1.3) : 1.4559-0.1267*vdd+0.0240*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.7153-0.1124*vdd-0.0204*vdd*vdd+1.0149*(vin-1.3) : 20.7211-13.3403*vdd+2.2180*vdd*vdd+0.9722*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.8035-0.1708*vdd-0.0105*vdd*vdd+1.0117*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3765-0.0662*vdd+0.0127*vdd*vdd+1.0170*(vin-1.3) : 1.3590-0.0657*vdd+0.0144*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5310+0.3731*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.3975-0.0799*vdd+0.0152*vdd*vdd+1.0210*(vin-1.3) : 1.3590-0.0657*vdd+0.0144*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6668-0.0817*vdd-0.0252*vdd*vdd+1.0187*(vin-1.3) : 20.6263-13.2805*vdd+2.2086*vdd*vdd+0.9801*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7555-0.1404*vdd-0.0153*vdd*vdd+1.0155*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8914+0.1658*vdd-0.0557*vdd*vdd+0.2727*(vin-1.3) : 0.2322+0.5869*vdd-0.1276*vdd*vdd+0.2912*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.8992+0.1590*vdd-0.0544*vdd*vdd+0.2743*(vin-1.3) : 0.2419+0.5773*vdd-0.1256*vdd*vdd+0.2936*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2751-0.0068*vdd+0.1916*vdd*vdd-0.5001*(vin-1.3) : 0.2684+0.0023*vdd+0.1895*vdd*vdd-0.5015*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2989-0.0218*vdd+0.1940*vdd*vdd-0.5020*(vin-1.3) : 0.3159-0.0277*vdd+0.1942*vdd*vdd-0.5055*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0545+0.6693*vdd-0.1522*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3) : 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3675+1.7382*vdd-0.1125*vdd*vdd-0.4159*(vin-1.3) : -1.0688+0.8867*vdd+0.0376*vdd*vdd-0.4170*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3462+1.7247*vdd-0.1103*vdd*vdd-0.4170*(vin-1.3) : -1.0286+0.8613*vdd+0.0416*vdd*vdd-0.4201*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.3047+1.6912*vdd-0.1041*vdd*vdd-0.4089*(vin-1.3) : -1.0001+0.8321*vdd+0.0478*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xhold.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.r3)={range_hi ? -8.1336+5.0381*vdd-0.6720*vdd*vdd+0.9859*(vin-1.3) : -8.1328+5.0376*vdd-0.6719*vdd*vdd+0.9859*(vin-1.3)}
.nodeset v(xdut.xhold.ramp)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.release_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.rs)={range_hi ? -4.6013+2.8723*vdd-0.4022*vdd*vdd+0.0001*(vin-1.3) : -4.6008+2.8720*vdd-0.4021*vdd*vdd+0.0001*(vin-1.3)}
.nodeset v(xdut.xhold.settle)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xcsm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xctm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7849-0.4217*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3) : 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3) : 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.1220+1.5646*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3) : -2.1220+1.5646*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3) : -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3) : 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? 0.0321+0.1624*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0298+0.1641*vdd+0.1704*vdd*vdd-0.1802*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -4.3670+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3538-0.0351*vdd+0.0059*vdd*vdd+1.0024*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3187+0.3942*vdd+0.1158*vdd*vdd-0.1296*(vin-1.3) : -0.3186+0.3943*vdd+0.1158*vdd*vdd-0.1296*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.1673-0.7396*vdd+0.1727*vdd*vdd+0.9946*(vin-1.3) : 1.3623-0.8735*vdd+0.1974*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.5374+0.3708*vdd-0.1008*vdd*vdd-0.0021*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.4537-0.7547*vdd+0.1349*vdd*vdd+0.9976*(vin-1.3) : 27.6107-17.6221*vdd+2.8353*vdd*vdd+0.5405*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.6177-0.8425*vdd+0.1481*vdd*vdd+0.8739*(vin-1.3) : -0.0025+1.0016*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.1787-0.7515*vdd+0.1752*vdd*vdd+1.0012*(vin-1.3) : 1.3623-0.8735*vdd+0.1974*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.1673-0.7396*vdd+0.1727*vdd*vdd+0.9946*(vin-1.3) : 1.3623-0.8735*vdd+0.1974*vdd*vdd+1.0013*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.8787+0.1752*vdd-0.0574*vdd*vdd+0.2711*(vin-1.3) : 0.2229+0.5939*vdd-0.1288*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.8787+0.1752*vdd-0.0574*vdd*vdd+0.2711*(vin-1.3) : 0.2229+0.5939*vdd-0.1288*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3528-0.0646*vdd+0.2020*vdd*vdd-0.4918*(vin-1.3) : 0.3548-0.0652*vdd+0.2020*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3528-0.0646*vdd+0.2020*vdd*vdd-0.4918*(vin-1.3) : 0.3548-0.0652*vdd+0.2020*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -2.3016+1.6896*vdd-0.1038*vdd*vdd-0.4086*(vin-1.3) : -0.9958+0.8302*vdd+0.0480*vdd*vdd-0.4088*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -4.5994+2.3762*vdd-0.2071*vdd*vdd-0.8175*(vin-1.3) : -1.9869+0.6568*vdd+0.0967*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.xservo.cmp)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_b)={range_hi ? 0.0001-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0001-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_x)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cpx)={range_hi ? 0.8471+0.3213*vdd-0.0560*vdd*vdd+0.9623*(vin-1.3) : 1.2751+0.0399*vdd-0.0088*vdd*vdd+0.9567*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0033+1.0020*vdd-0.0003*vdd*vdd-0.0001*(vin-1.3) : -0.0009+1.0005*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0018-0.0012*vdd+0.0002*vdd*vdd-0.0001*(vin-1.3) : 0.0005-0.0003*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0245+1.0156*vdd-0.0025*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0169*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0206-0.0131*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : 0.0391-0.0249*vdd+0.0039*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4480+2.9587*vdd-0.2500*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -4.4373+2.9519*vdd-0.2489*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd-0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.9182+1.3260*vdd-0.2762*vdd*vdd-0.0001*(vin-1.3) : -0.5322+1.0944*vdd-0.2460*vdd*vdd-0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.9180+1.3258*vdd-0.2762*vdd*vdd-0.0000*(vin-1.3) : -0.5321+1.0942*vdd-0.2460*vdd*vdd-0.0004*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.2939+1.3518*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4844+1.2390*vdd-0.2171*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.2939+1.3518*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4844+1.2390*vdd-0.2171*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.2934+1.3520*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4859+1.2381*vdd-0.2170*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.2934+1.3520*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4859+1.2381*vdd-0.2170*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.2000+1.1303*vdd-0.0238*vdd*vdd+0.0000*(vin-1.3) : -0.1208+1.0794*vdd-0.0150*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.5298+1.0853*vdd-0.2293*vdd*vdd+0.0000*(vin-1.3) : -0.9532+1.3637*vdd-0.2799*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2951+0.0028*vdd-0.0004*vdd*vdd+1.0002*(vin-1.3) : 1.2909+0.0043*vdd-0.0004*vdd*vdd+1.0004*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.px)={range_hi ? 0.6252-0.2754*vdd+0.2766*vdd*vdd+0.0002*(vin-1.3) : 0.1965-0.0181*vdd+0.2431*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3002-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3002-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3004-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? 0.3363+1.3215*vdd-0.2236*vdd*vdd+0.7356*(vin-1.3) : 0.4264+1.2728*vdd-0.2204*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? 0.3362+1.3216*vdd-0.2236*vdd*vdd+0.7356*(vin-1.3) : 0.4265+1.2727*vdd-0.2204*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 1.5015-0.2395*vdd+0.0043*vdd*vdd-0.0064*(vin-1.3) : 0.8249+0.1929*vdd-0.0709*vdd*vdd-0.0055*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4554-0.1164*vdd+0.0210*vdd*vdd+1.0175*(vin-1.3) : 8.6747-4.0551*vdd+0.6750*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 1.5069-0.2430*vdd+0.0049*vdd*vdd-0.0064*(vin-1.3) : 8.6747-4.0552*vdd+0.6750*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 7.8842-3.5268*vdd+0.5827*vdd*vdd+0.9811*(vin-1.3) : 8.6745-4.0550*vdd+0.6750*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -1.0005+1.3811*vdd-0.2870*vdd*vdd-0.0001*(vin-1.3) : -0.6106+1.1473*vdd-0.2565*vdd*vdd-0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.3072+3.1528*vdd-0.6518*vdd*vdd-0.0004*(vin-1.3) : -1.5704+2.7188*vdd-0.5980*vdd*vdd-0.0011*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.3660+1.3021*vdd-0.2203*vdd*vdd+0.7352*(vin-1.3) : 0.4345+1.2675*vdd-0.2195*vdd*vdd+0.7355*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? 0.3691+1.3000*vdd-0.2200*vdd*vdd+0.7351*(vin-1.3) : 0.4354+1.2670*vdd-0.2194*vdd*vdd+0.7355*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tf2)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl2)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.9803+0.2351*vdd-0.0420*vdd*vdd+0.9648*(vin-1.3) : 0.8853+0.3129*vdd-0.0568*vdd*vdd+0.9582*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.9803+0.2351*vdd-0.0420*vdd*vdd+0.9648*(vin-1.3) : 0.8853+0.3129*vdd-0.0568*vdd*vdd+0.9582*(vin-1.3)}
.nodeset v(xdut.xservo.xccomp.1)={range_hi ? 0.6252-0.2754*vdd+0.2766*vdd*vdd+0.0002*(vin-1.3) : 0.1965-0.0181*vdd+0.2431*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd-0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.9803+0.2351*vdd-0.0420*vdd*vdd+0.9648*(vin-1.3) : 0.8853+0.3129*vdd-0.0568*vdd*vdd+0.9582*(vin-1.3)}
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
.nodeset v(xdut.xvdet.over)={range_hi ? -0.3850+1.2450*vdd-0.0389*vdd*vdd+0.0000*(vin-1.3) : -0.3850+1.2450*vdd-0.0389*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r1)={range_hi ? 2.2371-1.4439*vdd+0.2505*vdd*vdd+0.0000*(vin-1.3) : 2.2371-1.4439*vdd+0.2505*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r2)={range_hi ? 2.0781-1.3413*vdd+0.2327*vdd*vdd+0.0000*(vin-1.3) : 2.0781-1.3413*vdd+0.2327*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r3)={range_hi ? 1.9191-1.2387*vdd+0.2149*vdd*vdd+0.0000*(vin-1.3) : 1.9192-1.2387*vdd+0.2149*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r4)={range_hi ? 1.7602-1.1361*vdd+0.1971*vdd*vdd+0.0000*(vin-1.3) : 1.7602-1.1362*vdd+0.1971*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r5)={range_hi ? 1.6012-1.0336*vdd+0.1793*vdd*vdd+0.0000*(vin-1.3) : 1.6012-1.0336*vdd+0.1793*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r6)={range_hi ? 1.4422-0.9310*vdd+0.1615*vdd*vdd+0.0000*(vin-1.3) : 1.4422-0.9310*vdd+0.1615*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r7)={range_hi ? 1.2832-0.8284*vdd+0.1437*vdd*vdd+0.0000*(vin-1.3) : 1.2833-0.8284*vdd+0.1437*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r8)={range_hi ? 1.1243-0.7258*vdd+0.1259*vdd*vdd+0.0000*(vin-1.3) : 1.1243-0.7258*vdd+0.1259*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r9)={range_hi ? 0.9653-0.6232*vdd+0.1081*vdd*vdd+0.0000*(vin-1.3) : 0.9653-0.6232*vdd+0.1081*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r10)={range_hi ? 0.8063-0.5206*vdd+0.0903*vdd*vdd+0.0000*(vin-1.3) : 0.8063-0.5206*vdd+0.0903*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r11)={range_hi ? 0.6474-0.4180*vdd+0.0725*vdd*vdd+0.0000*(vin-1.3) : 0.6474-0.4180*vdd+0.0725*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r12)={range_hi ? 0.4884-0.3154*vdd+0.0547*vdd*vdd+0.0000*(vin-1.3) : 0.4884-0.3154*vdd+0.0547*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r13)={range_hi ? 0.3294-0.2128*vdd+0.0369*vdd*vdd+0.0000*(vin-1.3) : 0.3294-0.2128*vdd+0.0369*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r14)={range_hi ? 0.1704-0.1102*vdd+0.0191*vdd*vdd+0.0000*(vin-1.3) : 0.1704-0.1102*vdd+0.0191*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r15)={range_hi ? 0.0115-0.0076*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3) : 0.0115-0.0076*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.sink)={range_hi ? -0.1350+0.0654*vdd-0.0061*vdd*vdd+0.0000*(vin-1.3) : -0.1350+0.0654*vdd-0.0061*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.src)={range_hi ? 2.3961-1.5465*vdd+0.2683*vdd*vdd+0.0000*(vin-1.3) : 2.3961-1.5465*vdd+0.2683*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap1)={range_hi ? -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap2)={range_hi ? -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.under)={range_hi ? 3.2332-2.0383*vdd+0.3417*vdd*vdd+0.0000*(vin-1.3) : 3.2334-2.0384*vdd+0.3417*vdd*vdd+0.0000*(vin-1.3)}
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

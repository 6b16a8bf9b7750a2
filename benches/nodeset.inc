* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6045+2.3788*vdd-0.2074*vdd*vdd-0.8178*(vin-1.3) : -1.9947+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7293+2.4723*vdd-0.2243*vdd*vdd-0.8318*(vin-1.3) : -2.1353+0.7715*vdd+0.0756*vdd*vdd-0.8340*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6900+2.4474*vdd-0.2203*vdd*vdd-0.8349*(vin-1.3) : -2.0568+0.7221*vdd+0.0834*vdd*vdd-0.8408*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -4.5987+2.3757*vdd-0.2070*vdd*vdd-0.8175*(vin-1.3) : -1.9902+0.6588*vdd+0.0964*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3) : 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.6363+0.5723*vdd+0.1172*vdd*vdd+0.0000*(vin-1.3) : -0.1540+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? -0.1539+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3) : 0.4992-0.1776*vdd+0.2524*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0449+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0140+0.6945*vdd-0.1569*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.release)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4450-0.1099*vdd+0.0199*vdd*vdd+1.0171*(vin-1.3) : 1.4597-0.1291*vdd+0.0243*vdd*vdd+1.0200*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.3964-0.0792*vdd+0.0151*vdd*vdd+1.0210*(vin-1.3) : 1.3629-0.0681*vdd+0.0147*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.1776-0.7508*vdd+0.1751*vdd*vdd+1.0012*(vin-1.3) : 1.3663-0.8760*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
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
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.1560+0.7138*vdd-0.1041*vdd*vdd+0.0000*(vin-1.3) : -1.1560+0.7138*vdd-0.1041*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7194+0.4437*vdd-0.0645*vdd*vdd+0.0000*(vin-1.3) : -0.7194+0.4437*vdd-0.0645*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3378+0.2081*vdd-0.0302*vdd*vdd+0.0000*(vin-1.3) : -0.3378+0.2081*vdd-0.0302*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -1.6636+1.0282*vdd-0.1505*vdd*vdd+0.0000*(vin-1.3) : -1.6636+1.0282*vdd-0.1505*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5874+0.3164*vdd-0.0956*vdd*vdd-0.1088*(vin-1.3) : 0.8294+0.1616*vdd-0.0689*vdd*vdd-0.1188*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5844+0.3191*vdd-0.0962*vdd*vdd-0.1095*(vin-1.3) : 0.8249+0.1660*vdd-0.0698*vdd*vdd-0.1197*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0565+0.2219*vdd+0.1609*vdd*vdd-0.1831*(vin-1.3) : -0.0817+0.2397*vdd+0.1578*vdd*vdd-0.1838*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0406+0.2117*vdd+0.1625*vdd*vdd-0.1838*(vin-1.3) : -0.0514+0.2205*vdd+0.1608*vdd*vdd-0.1850*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.3670+3.0417*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0178*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.3671+3.0417*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.3671+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7651+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0451+0.6746*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0146+0.6941*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0452+0.6745*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0157+0.6933*vdd-0.1567*vdd*vdd+0.0060*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3473+0.4145*vdd+0.1123*vdd*vdd-0.1317*(vin-1.3) : -0.3532+0.4195*vdd+0.1114*vdd*vdd-0.1321*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3403+0.4101*vdd+0.1130*vdd*vdd-0.1322*(vin-1.3) : -0.3394+0.4107*vdd+0.1127*vdd*vdd-0.1332*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3) : -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4238-0.0961*vdd+0.0174*vdd*vdd+1.0132*(vin-1.3) : 1.4600-0.1292*vdd+0.0243*vdd*vdd+1.0200*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5309+0.3732*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4450-0.1099*vdd+0.0199*vdd*vdd+1.0171*(vin-1.3) : 1.4600-0.1292*vdd+0.0243*vdd*vdd+1.0200*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.7142-0.1117*vdd-0.0205*vdd*vdd+1.0149*(vin-1.3) : 20.6802-13.3167*vdd+2.2146*vdd*vdd+0.9725*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.8025-0.1702*vdd-0.0106*vdd*vdd+1.0117*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3754-0.0656*vdd+0.0126*vdd*vdd+1.0170*(vin-1.3) : 1.3632-0.0682*vdd+0.0147*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5310+0.3731*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.3964-0.0792*vdd+0.0151*vdd*vdd+1.0210*(vin-1.3) : 1.3631-0.0682*vdd+0.0147*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6658-0.0811*vdd-0.0253*vdd*vdd+1.0187*(vin-1.3) : 20.5867-13.2577*vdd+2.2053*vdd*vdd+0.9804*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7544-0.1398*vdd-0.0154*vdd*vdd+1.0155*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8913+0.1659*vdd-0.0557*vdd*vdd+0.2727*(vin-1.3) : 0.2329+0.5865*vdd-0.1275*vdd*vdd+0.2912*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.8990+0.1592*vdd-0.0544*vdd*vdd+0.2743*(vin-1.3) : 0.2430+0.5766*vdd-0.1254*vdd*vdd+0.2936*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2756-0.0071*vdd+0.1917*vdd*vdd-0.5001*(vin-1.3) : 0.2664+0.0035*vdd+0.1893*vdd*vdd-0.5015*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2994-0.0222*vdd+0.1940*vdd*vdd-0.5020*(vin-1.3) : 0.3139-0.0264*vdd+0.1940*vdd*vdd-0.5055*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0545+0.6693*vdd-0.1522*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3) : 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3672+1.7380*vdd-0.1125*vdd*vdd-0.4159*(vin-1.3) : -1.0704+0.8877*vdd+0.0375*vdd*vdd-0.4171*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3459+1.7245*vdd-0.1103*vdd*vdd-0.4170*(vin-1.3) : -1.0302+0.8624*vdd+0.0415*vdd*vdd-0.4201*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.3047+1.6912*vdd-0.1041*vdd*vdd-0.4089*(vin-1.3) : -1.0001+0.8321*vdd+0.0478*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xhold.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.r3)={range_hi ? -8.1266+5.0336*vdd-0.6713*vdd*vdd+0.9860*(vin-1.3) : -8.1257+5.0330*vdd-0.6712*vdd*vdd+0.9860*(vin-1.3)}
.nodeset v(xdut.xhold.ramp)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.release_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.rs)={range_hi ? -4.5973+2.8697*vdd-0.4018*vdd*vdd+0.0001*(vin-1.3) : -4.5968+2.8694*vdd-0.4017*vdd*vdd+0.0001*(vin-1.3)}
.nodeset v(xdut.xhold.settle)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xcsm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xctm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3) : 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3) : 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.1220+1.5646*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3) : -2.1220+1.5646*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3) : -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3) : 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? 0.0324+0.1621*vdd+0.1708*vdd*vdd-0.1804*(vin-1.3) : 0.0291+0.1645*vdd+0.1704*vdd*vdd-0.1804*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -4.3671+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3527-0.0344*vdd+0.0058*vdd*vdd+1.0025*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3185+0.3941*vdd+0.1158*vdd*vdd-0.1296*(vin-1.3) : -0.3191+0.3946*vdd+0.1157*vdd*vdd-0.1296*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.1663-0.7390*vdd+0.1726*vdd*vdd+0.9946*(vin-1.3) : 1.3666-0.8762*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.5374+0.3708*vdd-0.1008*vdd*vdd-0.0021*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead1)={range_hi ? 1.1776-0.7508*vdd+0.1751*vdd*vdd+1.0012*(vin-1.3) : 1.3664-0.8760*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead2)={range_hi ? 1.1776-0.7508*vdd+0.1751*vdd*vdd+1.0012*(vin-1.3) : 1.3664-0.8761*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead3)={range_hi ? 1.1777-0.7509*vdd+0.1751*vdd*vdd+1.0012*(vin-1.3) : 1.3665-0.8761*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.plate)={range_hi ? 1.1777-0.7509*vdd+0.1751*vdd*vdd+1.0012*(vin-1.3) : 1.3666-0.8761*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.4527-0.7540*vdd+0.1348*vdd*vdd+0.9976*(vin-1.3) : 27.9648-17.8433*vdd+2.8694*vdd*vdd+0.5473*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.6169-0.8420*vdd+0.1481*vdd*vdd+0.8738*(vin-1.3) : -0.0025+1.0016*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.1777-0.7509*vdd+0.1751*vdd*vdd+1.0012*(vin-1.3) : 1.3666-0.8761*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.1663-0.7390*vdd+0.1726*vdd*vdd+0.9946*(vin-1.3) : 1.3666-0.8762*vdd+0.1978*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.8785+0.1753*vdd-0.0574*vdd*vdd+0.2711*(vin-1.3) : 0.2240+0.5932*vdd-0.1287*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.8785+0.1753*vdd-0.0574*vdd*vdd+0.2711*(vin-1.3) : 0.2240+0.5932*vdd-0.1287*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3533-0.0649*vdd+0.2020*vdd*vdd-0.4918*(vin-1.3) : 0.3528-0.0640*vdd+0.2018*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3533-0.0649*vdd+0.2020*vdd*vdd-0.4918*(vin-1.3) : 0.3528-0.0640*vdd+0.2018*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -2.3012+1.6894*vdd-0.1038*vdd*vdd-0.4086*(vin-1.3) : -0.9974+0.8312*vdd+0.0478*vdd*vdd-0.4088*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -4.5987+2.3757*vdd-0.2070*vdd*vdd-0.8175*(vin-1.3) : -1.9902+0.6588*vdd+0.0964*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0033+1.0020*vdd-0.0003*vdd*vdd-0.0001*(vin-1.3) : -0.0009+1.0005*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0018-0.0012*vdd+0.0002*vdd*vdd-0.0001*(vin-1.3) : 0.0005-0.0003*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0245+1.0156*vdd-0.0025*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0169*vdd-0.0027*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0206-0.0131*vdd+0.0021*vdd*vdd+0.0000*(vin-1.3) : 0.0391-0.0249*vdd+0.0039*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4480+2.9587*vdd-0.2500*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -4.4373+2.9519*vdd-0.2489*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3006-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3006-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd+0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.7607+1.2215*vdd-0.2570*vdd*vdd-0.0002*(vin-1.3) : -0.3828+0.9944*vdd-0.2274*vdd*vdd-0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.7606+1.2213*vdd-0.2569*vdd*vdd-0.0001*(vin-1.3) : -0.3826+0.9942*vdd-0.2274*vdd*vdd-0.0004*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.2935+1.3520*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4861+1.2380*vdd-0.2170*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.2935+1.3520*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4861+1.2380*vdd-0.2170*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.2930+1.3523*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4873+1.2373*vdd-0.2169*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.2930+1.3523*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4873+1.2373*vdd-0.2169*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.2000+1.1304*vdd-0.0238*vdd*vdd+0.0000*(vin-1.3) : -0.1208+1.0794*vdd-0.0150*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.5298+1.0852*vdd-0.2293*vdd*vdd+0.0000*(vin-1.3) : -0.9532+1.3637*vdd-0.2799*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2941+0.0035*vdd-0.0005*vdd*vdd+1.0002*(vin-1.3) : 1.2949+0.0018*vdd-0.0001*vdd*vdd+1.0004*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.px)={range_hi ? 0.6487-0.2938*vdd+0.2799*vdd*vdd+0.0003*(vin-1.3) : 0.2215-0.0374*vdd+0.2466*vdd*vdd+0.0006*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3002-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3004-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? 0.3360+1.3218*vdd-0.2237*vdd*vdd+0.7356*(vin-1.3) : 0.4279+1.2719*vdd-0.2203*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? 0.3358+1.3219*vdd-0.2237*vdd*vdd+0.7356*(vin-1.3) : 0.4280+1.2718*vdd-0.2203*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 1.5019-0.2398*vdd+0.0044*vdd*vdd-0.0064*(vin-1.3) : 0.8240+0.1935*vdd-0.0710*vdd*vdd-0.0055*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4543-0.1158*vdd+0.0209*vdd*vdd+1.0175*(vin-1.3) : 8.6710-4.0529*vdd+0.6747*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 1.5073-0.2432*vdd+0.0049*vdd*vdd-0.0064*(vin-1.3) : 8.6710-4.0529*vdd+0.6747*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 7.8853-3.5275*vdd+0.5828*vdd*vdd+0.9811*(vin-1.3) : 8.6708-4.0527*vdd+0.6747*vdd*vdd+0.9776*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -0.8431+1.2767*vdd-0.2678*vdd*vdd-0.0002*(vin-1.3) : -0.4612+1.0473*vdd-0.2379*vdd*vdd-0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.0410+2.9768*vdd-0.6203*vdd*vdd-0.0004*(vin-1.3) : -1.3044+2.5417*vdd-0.5662*vdd*vdd-0.0012*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.3656+1.3023*vdd-0.2204*vdd*vdd+0.7352*(vin-1.3) : 0.4360+1.2666*vdd-0.2194*vdd*vdd+0.7355*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? 0.3687+1.3003*vdd-0.2200*vdd*vdd+0.7351*(vin-1.3) : 0.4369+1.2660*vdd-0.2193*vdd*vdd+0.7355*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.9823+0.2339*vdd-0.0418*vdd*vdd+0.9648*(vin-1.3) : 0.8780+0.3173*vdd-0.0575*vdd*vdd+0.9581*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.9823+0.2339*vdd-0.0418*vdd*vdd+0.9648*(vin-1.3) : 0.8780+0.3173*vdd-0.0575*vdd*vdd+0.9581*(vin-1.3)}
.nodeset v(xdut.xservo.xccomp.1)={range_hi ? 0.6487-0.2938*vdd+0.2799*vdd*vdd+0.0003*(vin-1.3) : 0.2215-0.0374*vdd+0.2466*vdd*vdd+0.0006*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd+0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3006-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.9823+0.2339*vdd-0.0418*vdd*vdd+0.9648*(vin-1.3) : 0.8780+0.3173*vdd-0.0575*vdd*vdd+0.9581*(vin-1.3)}
.nodeset v(xdut.xservo.xctf.1)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.foot)={range_hi ? -0.0024+0.0012*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0024+0.0012*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.mirror)={range_hi ? -2.5503+1.8349*vdd-0.1072*vdd*vdd+0.0000*(vin-1.3) : -2.5503+1.8349*vdd-0.1072*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.ok_b)={range_hi ? -0.1341+0.0647*vdd-0.0060*vdd*vdd+0.0000*(vin-1.3) : -0.1341+0.0647*vdd-0.0060*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.over)={range_hi ? -0.3850+1.2450*vdd-0.0389*vdd*vdd+0.0000*(vin-1.3) : -0.3850+1.2450*vdd-0.0389*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r1)={range_hi ? 2.2370-1.4439*vdd+0.2505*vdd*vdd+0.0000*(vin-1.3) : 2.2370-1.4439*vdd+0.2505*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r2)={range_hi ? 2.0780-1.3413*vdd+0.2327*vdd*vdd+0.0000*(vin-1.3) : 2.0781-1.3413*vdd+0.2327*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r3)={range_hi ? 1.9191-1.2387*vdd+0.2149*vdd*vdd+0.0000*(vin-1.3) : 1.9191-1.2387*vdd+0.2149*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r4)={range_hi ? 1.7601-1.1361*vdd+0.1971*vdd*vdd+0.0000*(vin-1.3) : 1.7601-1.1361*vdd+0.1971*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r5)={range_hi ? 1.6011-1.0335*vdd+0.1793*vdd*vdd+0.0000*(vin-1.3) : 1.6012-1.0335*vdd+0.1793*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r6)={range_hi ? 1.4422-0.9309*vdd+0.1615*vdd*vdd+0.0000*(vin-1.3) : 1.4422-0.9309*vdd+0.1615*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r7)={range_hi ? 1.2832-0.8283*vdd+0.1437*vdd*vdd+0.0000*(vin-1.3) : 1.2832-0.8283*vdd+0.1437*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r8)={range_hi ? 1.1242-0.7258*vdd+0.1259*vdd*vdd+0.0000*(vin-1.3) : 1.1242-0.7258*vdd+0.1259*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r9)={range_hi ? 0.9653-0.6232*vdd+0.1081*vdd*vdd+0.0000*(vin-1.3) : 0.9653-0.6232*vdd+0.1081*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r10)={range_hi ? 0.8063-0.5206*vdd+0.0903*vdd*vdd+0.0000*(vin-1.3) : 0.8063-0.5206*vdd+0.0903*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r11)={range_hi ? 0.6473-0.4180*vdd+0.0725*vdd*vdd+0.0000*(vin-1.3) : 0.6473-0.4180*vdd+0.0725*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r12)={range_hi ? 0.4884-0.3154*vdd+0.0547*vdd*vdd+0.0000*(vin-1.3) : 0.4884-0.3154*vdd+0.0547*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r13)={range_hi ? 0.3294-0.2128*vdd+0.0369*vdd*vdd+0.0000*(vin-1.3) : 0.3294-0.2128*vdd+0.0369*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r14)={range_hi ? 0.1704-0.1102*vdd+0.0191*vdd*vdd+0.0000*(vin-1.3) : 0.1704-0.1102*vdd+0.0191*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r15)={range_hi ? 0.0115-0.0076*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3) : 0.0115-0.0076*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.sink)={range_hi ? -0.1350+0.0654*vdd-0.0061*vdd*vdd+0.0000*(vin-1.3) : -0.1350+0.0654*vdd-0.0061*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.src)={range_hi ? 2.3960-1.5465*vdd+0.2683*vdd*vdd+0.0000*(vin-1.3) : 2.3960-1.5465*vdd+0.2683*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap1)={range_hi ? -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap2)={range_hi ? -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.under)={range_hi ? 3.2331-2.0383*vdd+0.3417*vdd*vdd+0.0000*(vin-1.3) : 3.2333-2.0384*vdd+0.3417*vdd*vdd+0.0000*(vin-1.3)}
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

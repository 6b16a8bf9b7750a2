* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6045+2.3788*vdd-0.2074*vdd*vdd-0.8178*(vin-1.3) : -1.9947+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7284+2.4718*vdd-0.2242*vdd*vdd-0.8318*(vin-1.3) : -2.0573+0.7233*vdd+0.0829*vdd*vdd-0.8346*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6891+2.4469*vdd-0.2202*vdd*vdd-0.8349*(vin-1.3) : -1.9776+0.6731*vdd+0.0908*vdd*vdd-0.8414*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -4.5978+2.3752*vdd-0.2069*vdd*vdd-0.8175*(vin-1.3) : -1.9126+0.6108*vdd+0.1036*vdd*vdd-0.8182*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3) : 2.9685-0.2968*vdd-0.0339*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.6363+0.5723*vdd+0.1172*vdd*vdd+0.0000*(vin-1.3) : -0.1540+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? -0.1539+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3) : 0.4992-0.1776*vdd+0.2524*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0449+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0136+0.6947*vdd-0.1569*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.release)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4439-0.1093*vdd+0.0198*vdd*vdd+1.0172*(vin-1.3) : 1.3661-0.0711*vdd+0.0156*vdd*vdd+1.0205*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.3953-0.0785*vdd+0.0150*vdd*vdd+1.0210*(vin-1.3) : 1.2678-0.0093*vdd+0.0058*vdd*vdd+1.0288*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.1766-0.7502*vdd+0.1750*vdd*vdd+1.0012*(vin-1.3) : 1.2730-0.8182*vdd+0.1890*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3) : -5.1689+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3) : 1.8325-0.4568*vdd+0.0421*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.8275+1.0544*vdd-0.2636*vdd*vdd-0.0000*(vin-1.3) : 0.8275+1.0544*vdd-0.2636*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vok)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -3.4434+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3) : -3.4434+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -4.6367+2.0367*vdd-0.0816*vdd*vdd+0.0000*(vin-1.3) : -4.6367+2.0367*vdd-0.0816*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7194+0.4437*vdd-0.0645*vdd*vdd+0.0000*(vin-1.3) : -0.7194+0.4437*vdd-0.0645*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3378+0.2081*vdd-0.0302*vdd*vdd+0.0000*(vin-1.3) : -0.3378+0.2081*vdd-0.0302*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -1.6636+1.0282*vdd-0.1505*vdd*vdd+0.0000*(vin-1.3) : -1.6636+1.0282*vdd-0.1505*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0182-0.0118*vdd+0.0020*vdd*vdd+0.0000*(vin-1.3) : 0.0182-0.0118*vdd+0.0020*vdd*vdd-0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5875+0.3164*vdd-0.0956*vdd*vdd-0.1088*(vin-1.3) : 0.8357+0.1577*vdd-0.0683*vdd*vdd-0.1187*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5846+0.3190*vdd-0.0962*vdd*vdd-0.1095*(vin-1.3) : 0.8361+0.1590*vdd-0.0688*vdd*vdd-0.1197*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0564+0.2218*vdd+0.1609*vdd*vdd-0.1831*(vin-1.3) : -0.0633+0.2286*vdd+0.1594*vdd*vdd-0.1818*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0405+0.2117*vdd+0.1625*vdd*vdd-0.1838*(vin-1.3) : -0.0327+0.2092*vdd+0.1625*vdd*vdd-0.1829*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.3670+3.0417*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.3671+3.0417*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.3671+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7651+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0451+0.6746*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0144+0.6942*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0452+0.6745*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0153+0.6935*vdd-0.1567*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3472+0.4145*vdd+0.1123*vdd*vdd-0.1317*(vin-1.3) : -0.3405+0.4117*vdd+0.1125*vdd*vdd-0.1320*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3402+0.4100*vdd+0.1130*vdd*vdd-0.1322*(vin-1.3) : -0.3265+0.4028*vdd+0.1139*vdd*vdd-0.1330*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3) : -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4227-0.0955*vdd+0.0173*vdd*vdd+1.0132*(vin-1.3) : 1.3663-0.0713*vdd+0.0156*vdd*vdd+1.0205*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5309+0.3732*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4440-0.1093*vdd+0.0198*vdd*vdd+1.0172*(vin-1.3) : 1.3663-0.0713*vdd+0.0156*vdd*vdd+1.0205*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.7132-0.1111*vdd-0.0206*vdd*vdd+1.0149*(vin-1.3) : 20.5740-13.2518*vdd+2.2049*vdd*vdd+0.9733*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.8014-0.1695*vdd-0.0107*vdd*vdd+1.0117*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3743-0.0649*vdd+0.0125*vdd*vdd+1.0170*(vin-1.3) : 1.2681-0.0094*vdd+0.0059*vdd*vdd+1.0288*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5310+0.3731*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.3954-0.0786*vdd+0.0150*vdd*vdd+1.0210*(vin-1.3) : 1.2680-0.0094*vdd+0.0058*vdd*vdd+1.0288*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6647-0.0804*vdd-0.0254*vdd*vdd+1.0187*(vin-1.3) : 20.4791-13.1919*vdd+2.1955*vdd*vdd+0.9812*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7533-0.1391*vdd-0.0155*vdd*vdd+1.0155*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8911+0.1660*vdd-0.0557*vdd*vdd+0.2727*(vin-1.3) : 0.2172+0.5962*vdd-0.1290*vdd*vdd+0.2912*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.8987+0.1593*vdd-0.0544*vdd*vdd+0.2743*(vin-1.3) : 0.2161+0.5932*vdd-0.1280*vdd*vdd+0.2937*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2761-0.0074*vdd+0.1917*vdd*vdd-0.5001*(vin-1.3) : 0.3134-0.0256*vdd+0.1937*vdd*vdd-0.5017*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0545+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2999-0.0225*vdd+0.1941*vdd*vdd-0.5020*(vin-1.3) : 0.3616-0.0559*vdd+0.1985*vdd*vdd-0.5058*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0547+0.6692*vdd-0.1522*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3) : 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3667+1.7377*vdd-0.1124*vdd*vdd-0.4159*(vin-1.3) : -1.0314+0.8636*vdd+0.0411*vdd*vdd-0.4174*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3454+1.7242*vdd-0.1103*vdd*vdd-0.4170*(vin-1.3) : -0.9906+0.8379*vdd+0.0452*vdd*vdd-0.4204*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.3047+1.6912*vdd-0.1041*vdd*vdd-0.4089*(vin-1.3) : -1.0001+0.8321*vdd+0.0478*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xhold.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.r3)={range_hi ? -8.1266+5.0336*vdd-0.6713*vdd*vdd+0.9860*(vin-1.3) : -8.1257+5.0330*vdd-0.6712*vdd*vdd+0.9860*(vin-1.3)}
.nodeset v(xdut.xhold.ramp)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.release_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.rs)={range_hi ? -4.5973+2.8697*vdd-0.4018*vdd*vdd+0.0001*(vin-1.3) : -4.5968+2.8694*vdd-0.4017*vdd*vdd+0.0001*(vin-1.3)}
.nodeset v(xdut.xhold.settle)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xcsm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xctm.1)={range_hi ? -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0114+1.0072*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7851-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3) : 1.8095-0.4469*vdd+0.0415*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0615+0.6698*vdd-0.1533*vdd*vdd-0.0000*(vin-1.3) : 0.0615+0.6698*vdd-0.1533*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.1220+1.5646*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3) : -2.1220+1.5646*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3) : -5.4485+3.7752*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3) : 2.7714-0.1811*vdd-0.0510*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? 0.0325+0.1621*vdd+0.1708*vdd*vdd-0.1803*(vin-1.3) : 0.0478+0.1532*vdd+0.1720*vdd*vdd-0.1783*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -4.3671+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7652+1.3284*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3516-0.0338*vdd+0.0057*vdd*vdd+1.0025*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3184+0.3940*vdd+0.1158*vdd*vdd-0.1296*(vin-1.3) : -0.3065+0.3869*vdd+0.1169*vdd*vdd-0.1294*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.1652-0.7384*vdd+0.1725*vdd*vdd+0.9946*(vin-1.3) : 1.2732-0.8184*vdd+0.1891*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.5374+0.3708*vdd-0.1008*vdd*vdd-0.0021*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead1)={range_hi ? 1.1766-0.7502*vdd+0.1750*vdd*vdd+1.0012*(vin-1.3) : 1.2731-0.8182*vdd+0.1890*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead2)={range_hi ? 1.1766-0.7502*vdd+0.1750*vdd*vdd+1.0012*(vin-1.3) : 1.2731-0.8183*vdd+0.1890*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead3)={range_hi ? 1.1766-0.7502*vdd+0.1750*vdd*vdd+1.0012*(vin-1.3) : 1.2732-0.8183*vdd+0.1891*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.plate)={range_hi ? 1.1766-0.7502*vdd+0.1750*vdd*vdd+1.0012*(vin-1.3) : 1.2732-0.8183*vdd+0.1891*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.4516-0.7534*vdd+0.1347*vdd*vdd+0.9976*(vin-1.3) : 28.0158-17.8765*vdd+2.8748*vdd*vdd+0.5508*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.6159-0.8414*vdd+0.1480*vdd*vdd+0.8739*(vin-1.3) : -0.0025+1.0016*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.1766-0.7502*vdd+0.1750*vdd*vdd+1.0012*(vin-1.3) : 1.2732-0.8183*vdd+0.1891*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.1652-0.7384*vdd+0.1725*vdd*vdd+0.9946*(vin-1.3) : 1.2732-0.8184*vdd+0.1891*vdd*vdd+1.0018*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.8782+0.1755*vdd-0.0574*vdd*vdd+0.2711*(vin-1.3) : 0.1973+0.6098*vdd-0.1313*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.8782+0.1755*vdd-0.0574*vdd*vdd+0.2711*(vin-1.3) : 0.1973+0.6098*vdd-0.1313*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3539-0.0653*vdd+0.2021*vdd*vdd-0.4918*(vin-1.3) : 0.3995-0.0929*vdd+0.2062*vdd*vdd-0.4920*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0546+0.6692*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3539-0.0653*vdd+0.2021*vdd*vdd-0.4918*(vin-1.3) : 0.3995-0.0929*vdd+0.2062*vdd*vdd-0.4920*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -2.3008+1.6891*vdd-0.1038*vdd*vdd-0.4086*(vin-1.3) : -0.9586+0.8072*vdd+0.0515*vdd*vdd-0.4090*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -4.5978+2.3752*vdd-0.2069*vdd*vdd-0.8175*(vin-1.3) : -1.9126+0.6108*vdd+0.1036*vdd*vdd-0.8182*(vin-1.3)}
.nodeset v(xdut.xservo.cmp)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_b)={range_hi ? 0.0001-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0001-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_x)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cpx)={range_hi ? 3.2153-1.5576*vdd+0.3093*vdd*vdd+0.9635*(vin-1.3) : -1.2169+1.4039*vdd-0.1738*vdd*vdd+0.9572*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0033+1.0020*vdd-0.0003*vdd*vdd-0.0001*(vin-1.3) : -0.0009+1.0005*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0018-0.0012*vdd+0.0002*vdd*vdd-0.0001*(vin-1.3) : 0.0005-0.0003*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0245+1.0156*vdd-0.0025*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0169*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0206-0.0131*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : 0.0391-0.0249*vdd+0.0039*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4480+2.9587*vdd-0.2500*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -4.4373+2.9519*vdd-0.2489*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2993+0.0004*vdd-0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2993+0.0004*vdd-0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd+0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.9172+1.3253*vdd-0.2761*vdd*vdd-0.0002*(vin-1.3) : -0.4755+1.0593*vdd-0.2407*vdd*vdd-0.0007*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.9170+1.3251*vdd-0.2761*vdd*vdd-0.0000*(vin-1.3) : -0.4753+1.0591*vdd-0.2406*vdd*vdd-0.0006*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.2931+1.3522*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4498+1.2605*vdd-0.2204*vdd*vdd+0.7357*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.2931+1.3522*vdd-0.2306*vdd*vdd+0.7357*(vin-1.3) : 0.4498+1.2605*vdd-0.2204*vdd*vdd+0.7357*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.2926+1.3526*vdd-0.2307*vdd*vdd+0.7357*(vin-1.3) : 0.4548+1.2573*vdd-0.2199*vdd*vdd+0.7357*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.2926+1.3526*vdd-0.2307*vdd*vdd+0.7357*(vin-1.3) : 0.4548+1.2573*vdd-0.2199*vdd*vdd+0.7357*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.2000+1.1304*vdd-0.0238*vdd*vdd+0.0000*(vin-1.3) : -0.1208+1.0794*vdd-0.0150*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.5298+1.0852*vdd-0.2293*vdd*vdd+0.0000*(vin-1.3) : -0.9532+1.3637*vdd-0.2799*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2930+0.0041*vdd-0.0006*vdd*vdd+1.0003*(vin-1.3) : 1.2017+0.0596*vdd-0.0088*vdd*vdd+1.0009*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.px)={range_hi ? 0.6240-0.2746*vdd+0.2765*vdd*vdd+0.0002*(vin-1.3) : 0.1334+0.0210*vdd+0.2372*vdd*vdd+0.0007*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2998+0.0001*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2996+0.0002*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3002-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2995+0.0003*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? 0.3355+1.3220*vdd-0.2237*vdd*vdd+0.7356*(vin-1.3) : 0.3938+1.2930*vdd-0.2235*vdd*vdd+0.7357*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? 0.3353+1.3222*vdd-0.2237*vdd*vdd+0.7356*(vin-1.3) : 0.3934+1.2932*vdd-0.2235*vdd*vdd+0.7357*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 1.5023-0.2400*vdd+0.0044*vdd*vdd-0.0064*(vin-1.3) : 0.8458+0.1800*vdd-0.0690*vdd*vdd-0.0057*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4533-0.1152*vdd+0.0208*vdd*vdd+1.0175*(vin-1.3) : 8.7588-4.1069*vdd+0.6828*vdd*vdd+0.9766*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 1.5076-0.2434*vdd+0.0050*vdd*vdd-0.0064*(vin-1.3) : 8.7589-4.1069*vdd+0.6828*vdd*vdd+0.9766*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 7.8862-3.5280*vdd+0.5828*vdd*vdd+0.9811*(vin-1.3) : 8.7586-4.1068*vdd+0.6828*vdd*vdd+0.9766*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -0.9995+1.3805*vdd-0.2869*vdd*vdd-0.0002*(vin-1.3) : -0.5540+1.1122*vdd-0.2511*vdd*vdd-0.0007*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.3049+3.1514*vdd-0.6516*vdd*vdd-0.0004*(vin-1.3) : -1.4450+2.6412*vdd-0.5862*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.3652+1.3026*vdd-0.2204*vdd*vdd+0.7352*(vin-1.3) : 0.4016+1.2879*vdd-0.2226*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? 0.3683+1.3005*vdd-0.2201*vdd*vdd+0.7351*(vin-1.3) : 0.4025+1.2873*vdd-0.2225*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tf2)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl2)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.9841+0.2328*vdd-0.0416*vdd*vdd+0.9647*(vin-1.3) : 1.0543+0.2087*vdd-0.0411*vdd*vdd+0.9563*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.9841+0.2328*vdd-0.0416*vdd*vdd+0.9647*(vin-1.3) : 1.0543+0.2087*vdd-0.0411*vdd*vdd+0.9563*(vin-1.3)}
.nodeset v(xdut.xservo.xccomp.1)={range_hi ? 0.6240-0.2746*vdd+0.2765*vdd*vdd+0.0002*(vin-1.3) : 0.1334+0.0210*vdd+0.2372*vdd*vdd+0.0007*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd+0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2993+0.0004*vdd-0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.9841+0.2328*vdd-0.0416*vdd*vdd+0.9647*(vin-1.3) : 1.0543+0.2087*vdd-0.0411*vdd*vdd+0.9563*(vin-1.3)}
.nodeset v(xdut.xservo.xctf.1)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xctf2.1)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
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

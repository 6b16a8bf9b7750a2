* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.5343+2.3324*vdd-0.1994*vdd*vdd-0.8177*(vin-1.3) : -1.9594+0.6369*vdd+0.1004*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.6684+2.4318*vdd-0.2171*vdd*vdd-0.8318*(vin-1.3) : -2.1621+0.7884*vdd+0.0733*vdd*vdd-0.8339*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6298+2.4074*vdd-0.2132*vdd*vdd-0.8350*(vin-1.3) : -2.0842+0.7395*vdd+0.0810*vdd*vdd-0.8406*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -4.5376+2.3351*vdd-0.1998*vdd*vdd-0.8175*(vin-1.3) : -2.0153+0.6744*vdd+0.0942*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7517-0.4003*vdd+0.0321*vdd*vdd+0.0000*(vin-1.3) : 1.7517-0.4003*vdd+0.0321*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9024-0.2545*vdd-0.0410*vdd*vdd-0.0000*(vin-1.3) : 2.9024-0.2545*vdd-0.0410*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.6146+0.5579*vdd+0.1197*vdd*vdd+0.0000*(vin-1.3) : -0.1376+0.2435*vdd+0.1761*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? -0.1375+0.2435*vdd+0.1761*vdd*vdd+0.0000*(vin-1.3) : 0.5096-0.1845*vdd+0.2536*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0311+0.6837*vdd-0.1552*vdd*vdd+0.0034*(vin-1.3) : 0.0024+0.7021*vdd-0.1582*vdd*vdd+0.0058*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.release)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.run_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4563-0.1171*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3) : 1.5350-0.1779*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4086-0.0871*vdd+0.0163*vdd*vdd+1.0211*(vin-1.3) : 1.4387-0.1174*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.2043-0.7682*vdd+0.1780*vdd*vdd+1.0012*(vin-1.3) : 1.2683-0.8107*vdd+0.1851*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.0349+4.2971*vdd-0.5544*vdd*vdd+0.0000*(vin-1.3) : -5.0349+4.2971*vdd-0.5544*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.7986-0.4349*vdd+0.0384*vdd*vdd-0.0000*(vin-1.3) : 1.7986-0.4349*vdd+0.0384*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.7909+1.0784*vdd-0.2678*vdd*vdd-0.0000*(vin-1.3) : 0.7909+1.0784*vdd-0.2678*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vok)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -3.3854+2.3794*vdd-0.2034*vdd*vdd+0.0000*(vin-1.3) : -3.3854+2.3794*vdd-0.2034*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -4.5540+1.9820*vdd-0.0720*vdd*vdd+0.0000*(vin-1.3) : -4.5540+1.9820*vdd-0.0720*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.6646-1.7182*vdd+0.2981*vdd*vdd+0.0000*(vin-1.3) : 2.6646-1.7182*vdd+0.2981*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.4980-1.6108*vdd+0.2795*vdd*vdd+0.0000*(vin-1.3) : 2.4980-1.6108*vdd+0.2795*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 2.3315-1.5034*vdd+0.2609*vdd*vdd+0.0000*(vin-1.3) : 2.3315-1.5034*vdd+0.2609*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 2.1649-1.3960*vdd+0.2422*vdd*vdd+0.0000*(vin-1.3) : 2.1649-1.3960*vdd+0.2422*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 1.9984-1.2886*vdd+0.2236*vdd*vdd+0.0000*(vin-1.3) : 1.9984-1.2886*vdd+0.2236*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.8319-1.1812*vdd+0.2050*vdd*vdd+0.0000*(vin-1.3) : 1.8319-1.1812*vdd+0.2050*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.6653-1.0739*vdd+0.1863*vdd*vdd+0.0000*(vin-1.3) : 1.6653-1.0739*vdd+0.1863*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.4988-0.9665*vdd+0.1677*vdd*vdd+0.0000*(vin-1.3) : 1.4988-0.9665*vdd+0.1677*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.3323-0.8591*vdd+0.1491*vdd*vdd+0.0000*(vin-1.3) : 1.3323-0.8591*vdd+0.1491*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 1.1657-0.7517*vdd+0.1304*vdd*vdd+0.0000*(vin-1.3) : 1.1657-0.7517*vdd+0.1304*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.9992-0.6443*vdd+0.1118*vdd*vdd+0.0000*(vin-1.3) : 0.9992-0.6443*vdd+0.1118*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.8327-0.5369*vdd+0.0932*vdd*vdd-0.0000*(vin-1.3) : 0.8327-0.5369*vdd+0.0932*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.6661-0.4295*vdd+0.0745*vdd*vdd+0.0000*(vin-1.3) : 0.6661-0.4295*vdd+0.0745*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4996-0.3222*vdd+0.0559*vdd*vdd+0.0000*(vin-1.3) : 0.4996-0.3222*vdd+0.0559*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.3331-0.2148*vdd+0.0373*vdd*vdd+0.0000*(vin-1.3) : 0.3331-0.2148*vdd+0.0373*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1665-0.1074*vdd+0.0186*vdd*vdd+0.0000*(vin-1.3) : 0.1665-0.1074*vdd+0.0186*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.1633+0.7113*vdd-0.1028*vdd*vdd+0.0000*(vin-1.3) : -1.1633+0.7113*vdd-0.1028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7235+0.4419*vdd-0.0637*vdd*vdd+0.0000*(vin-1.3) : -0.7235+0.4419*vdd-0.0637*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3396+0.2071*vdd-0.0297*vdd*vdd+0.0000*(vin-1.3) : -0.3396+0.2071*vdd-0.0297*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -1.6748+1.0252*vdd-0.1488*vdd*vdd+0.0000*(vin-1.3) : -1.6748+1.0252*vdd-0.1488*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0176-0.0114*vdd+0.0019*vdd*vdd+0.0000*(vin-1.3) : 0.0176-0.0114*vdd+0.0019*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 6.1164-3.1667*vdd+0.5092*vdd*vdd+0.0000*(vin-1.3) : 6.1164-3.1667*vdd+0.5092*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn_copy)={range_hi ? 6.1690-3.1328*vdd+0.4971*vdd*vdd+0.0000*(vin-1.3) : 6.1690-3.1328*vdd+0.4971*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vp)={range_hi ? -5.8513+4.0156*vdd-0.4921*vdd*vdd+0.0000*(vin-1.3) : -5.8513+4.0156*vdd-0.4921*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5658+0.3306*vdd-0.0981*vdd*vdd-0.1090*(vin-1.3) : 0.8005+0.1805*vdd-0.0722*vdd*vdd-0.1189*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5624+0.3335*vdd-0.0987*vdd*vdd-0.1097*(vin-1.3) : 0.7926+0.1871*vdd-0.0734*vdd*vdd-0.1199*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0842+0.2399*vdd+0.1580*vdd*vdd-0.1758*(vin-1.3) : -0.1300+0.2709*vdd+0.1529*vdd*vdd-0.1770*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0688+0.2302*vdd+0.1596*vdd*vdd-0.1765*(vin-1.3) : -0.1004+0.2522*vdd+0.1558*vdd*vdd-0.1782*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0078+0.1783*vdd+0.1682*vdd*vdd-0.1732*(vin-1.3) : 0.0078+0.1783*vdd+0.1682*vdd*vdd-0.1732*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.2971+2.9954*vdd-0.3126*vdd*vdd+0.0011*(vin-1.3) : -1.7299+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.2971+2.9954*vdd-0.3126*vdd*vdd+0.0011*(vin-1.3) : -1.7299+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.2972+2.9954*vdd-0.3127*vdd*vdd+0.0011*(vin-1.3) : -1.7300+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0313+0.6836*vdd-0.1552*vdd*vdd+0.0034*(vin-1.3) : 0.0027+0.7019*vdd-0.1582*vdd*vdd+0.0058*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0314+0.6835*vdd-0.1552*vdd*vdd+0.0034*(vin-1.3) : 0.0040+0.7010*vdd-0.1580*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3500+0.4163*vdd+0.1120*vdd*vdd-0.1314*(vin-1.3) : -0.3654+0.4273*vdd+0.1101*vdd*vdd-0.1318*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3432+0.4120*vdd+0.1127*vdd*vdd-0.1319*(vin-1.3) : -0.3517+0.4187*vdd+0.1115*vdd*vdd-0.1328*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3203+0.3952*vdd+0.1157*vdd*vdd-0.1292*(vin-1.3) : -0.3203+0.3952*vdd+0.1157*vdd*vdd-0.1292*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4350-0.1033*vdd+0.0186*vdd*vdd+1.0133*(vin-1.3) : 1.5351-0.1780*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5118+0.3856*vdd-0.1032*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4563-0.1171*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3) : 1.5351-0.1780*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.6964-0.0996*vdd-0.0227*vdd*vdd+1.0150*(vin-1.3) : 20.8039-13.3934*vdd+2.2265*vdd*vdd+0.9721*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tc0)={range_hi ? 1.4563-0.1171*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3) : 1.5351-0.1780*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.7831-0.1570*vdd-0.0130*vdd*vdd+1.0118*(vin-1.3) : -0.0025+1.0016*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3875-0.0734*vdd+0.0138*vdd*vdd+1.0172*(vin-1.3) : 1.4388-0.1175*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5119+0.3855*vdd-0.1032*vdd*vdd-0.0014*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.4086-0.0871*vdd+0.0163*vdd*vdd+1.0211*(vin-1.3) : 1.4388-0.1175*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6488-0.0696*vdd-0.0274*vdd*vdd+1.0189*(vin-1.3) : 20.7108-13.3349*vdd+2.2173*vdd*vdd+0.9800*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tc0)={range_hi ? 1.4086-0.0871*vdd+0.0163*vdd*vdd+1.0211*(vin-1.3) : 1.4388-0.1175*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7359-0.1273*vdd-0.0177*vdd*vdd+1.0157*(vin-1.3) : -0.0025+1.0016*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8766+0.1754*vdd-0.0573*vdd*vdd+0.2730*(vin-1.3) : 0.2370+0.5838*vdd-0.1271*vdd*vdd+0.2914*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.8854+0.1680*vdd-0.0559*vdd*vdd+0.2747*(vin-1.3) : 0.2553+0.5685*vdd-0.1242*vdd*vdd+0.2938*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2701-0.0036*vdd+0.1911*vdd*vdd-0.5001*(vin-1.3) : 0.2289+0.0278*vdd+0.1854*vdd*vdd-0.5014*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0402+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3) : 0.0402+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2934-0.0183*vdd+0.1934*vdd*vdd-0.5020*(vin-1.3) : 0.2761-0.0018*vdd+0.1901*vdd*vdd-0.5055*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0403+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3) : 0.0404+0.6786*vdd-0.1538*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3) : 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0403+0.6785*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3) : 0.0403+0.6785*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3367+1.7177*vdd-0.1089*vdd*vdd-0.4159*(vin-1.3) : -1.0838+0.8962*vdd+0.0363*vdd*vdd-0.4170*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3158+1.7045*vdd-0.1068*vdd*vdd-0.4170*(vin-1.3) : -1.0440+0.8711*vdd+0.0402*vdd*vdd-0.4201*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.2697+1.6680*vdd-0.1000*vdd*vdd-0.4089*(vin-1.3) : -0.9824+0.8204*vdd+0.0499*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xhold.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.r3)={range_hi ? -8.1322+5.0372*vdd-0.6719*vdd*vdd+0.9859*(vin-1.3) : -8.1318+5.0370*vdd-0.6718*vdd*vdd+0.9859*(vin-1.3)}
.nodeset v(xdut.xhold.ramp)={range_hi ? -0.0115+1.0073*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0115+1.0073*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.release_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.rs)={range_hi ? -4.6263+2.8885*vdd-0.4050*vdd*vdd+0.0001*(vin-1.3) : -4.6261+2.8883*vdd-0.4049*vdd*vdd+0.0001*(vin-1.3)}
.nodeset v(xdut.xhold.settle)={range_hi ? -0.0115+1.0073*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0115+1.0073*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xcsm.1)={range_hi ? -0.0115+1.0073*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0115+1.0073*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xhold.xctm.1)={range_hi ? -0.0115+1.0073*vdd-0.0012*vdd*vdd-0.0000*(vin-1.3) : -0.0115+1.0073*vdd-0.0012*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7515-0.4001*vdd+0.0321*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.7761-0.4253*vdd+0.0377*vdd*vdd-0.0000*(vin-1.3) : 1.7761-0.4253*vdd+0.0377*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0473+0.6791*vdd-0.1549*vdd*vdd-0.0000*(vin-1.3) : 0.0473+0.6791*vdd-0.1549*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.0825+1.5384*vdd-0.0545*vdd*vdd+0.0000*(vin-1.3) : -2.0825+1.5384*vdd-0.0545*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.3268+3.6954*vdd-0.4467*vdd*vdd+0.0000*(vin-1.3) : -5.3268+3.6954*vdd-0.4467*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7152-0.1446*vdd-0.0573*vdd*vdd-0.0000*(vin-1.3) : 2.7152-0.1446*vdd-0.0573*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? 0.0050+0.1801*vdd+0.1679*vdd*vdd-0.1732*(vin-1.3) : -0.0207+0.1969*vdd+0.1652*vdd*vdd-0.1730*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -4.2972+2.9954*vdd-0.3127*vdd*vdd+0.0011*(vin-1.3) : -1.7300+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3212+0.3958*vdd+0.1156*vdd*vdd-0.1292*(vin-1.3) : -0.3312+0.4024*vdd+0.1145*vdd*vdd-0.1292*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.1927-0.7563*vdd+0.1755*vdd*vdd+0.9947*(vin-1.3) : 1.2683-0.8107*vdd+0.1851*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.5183+0.3832*vdd-0.1030*vdd*vdd-0.0021*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.4501-0.7521*vdd+0.1343*vdd*vdd+0.9976*(vin-1.3) : 26.8897-17.1589*vdd+2.7601*vdd*vdd+0.5278*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.6117-0.8384*vdd+0.1474*vdd*vdd+0.8745*(vin-1.3) : -0.0026+1.0016*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.2043-0.7682*vdd+0.1780*vdd*vdd+1.0012*(vin-1.3) : 1.2683-0.8107*vdd+0.1851*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.1927-0.7563*vdd+0.1755*vdd*vdd+0.9947*(vin-1.3) : 1.2683-0.8107*vdd+0.1851*vdd*vdd+1.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.8648+0.1843*vdd-0.0589*vdd*vdd+0.2715*(vin-1.3) : 0.2363+0.5852*vdd-0.1275*vdd*vdd+0.2901*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.8648+0.1843*vdd-0.0589*vdd*vdd+0.2715*(vin-1.3) : 0.2363+0.5852*vdd-0.1275*vdd*vdd+0.2901*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3479-0.0615*vdd+0.2015*vdd*vdd-0.4918*(vin-1.3) : 0.3162-0.0404*vdd+0.1980*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? 0.0403+0.6785*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3) : 0.0403+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3479-0.0615*vdd+0.2015*vdd*vdd-0.4918*(vin-1.3) : 0.3162-0.0404*vdd+0.1980*vdd*vdd-0.4919*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -2.2707+1.6691*vdd-0.1002*vdd*vdd-0.4086*(vin-1.3) : -1.0100+0.8390*vdd+0.0468*vdd*vdd-0.4088*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -4.5376+2.3351*vdd-0.1998*vdd*vdd-0.8175*(vin-1.3) : -2.0153+0.6744*vdd+0.0942*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.xservo.cmp)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_b)={range_hi ? 0.0001-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0001-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cmp_x)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.cpx)={range_hi ? 0.8791+0.3003*vdd-0.0525*vdd*vdd+0.9626*(vin-1.3) : 2.0947-0.4949*vdd+0.0791*vdd*vdd+0.9583*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0032+1.0020*vdd-0.0003*vdd*vdd-0.0001*(vin-1.3) : -0.0009+1.0005*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0018-0.0012*vdd+0.0002*vdd*vdd-0.0001*(vin-1.3) : 0.0005-0.0003*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0249+1.0158*vdd-0.0025*vdd*vdd+0.0000*(vin-1.3) : -0.0270+1.0172*vdd-0.0027*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0210-0.0134*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : 0.0399-0.0254*vdd+0.0040*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4482+2.9588*vdd-0.2500*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -4.4374+2.9519*vdd-0.2489*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frzs_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3007-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3007-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0686+1.0437*vdd-0.0069*vdd*vdd+0.0000*(vin-1.3) : -0.1060+1.0675*vdd-0.0107*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -1.1811+1.4932*vdd-0.3029*vdd*vdd-0.0004*(vin-1.3) : -1.4303+1.6653*vdd-0.3367*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -1.1809+1.4930*vdd-0.3028*vdd*vdd-0.0003*(vin-1.3) : -1.4299+1.6649*vdd-0.3366*vdd*vdd-0.0014*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? -0.1584+1.8280*vdd-0.3734*vdd*vdd+0.9997*(vin-1.3) : -0.5415+2.0860*vdd-0.4215*vdd*vdd+0.9986*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? -0.1584+1.8280*vdd-0.3734*vdd*vdd+0.9997*(vin-1.3) : -0.5415+2.0860*vdd-0.4215*vdd*vdd+0.9986*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? -0.1606+1.8294*vdd-0.3736*vdd*vdd+0.9997*(vin-1.3) : -0.5433+2.0872*vdd-0.4216*vdd*vdd+0.9986*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? -0.1606+1.8294*vdd-0.3736*vdd*vdd+0.9997*(vin-1.3) : -0.5433+2.0872*vdd-0.4216*vdd*vdd+0.9986*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.1980+1.1290*vdd-0.0236*vdd*vdd+0.0000*(vin-1.3) : -0.1199+1.0789*vdd-0.0149*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.5397+1.0918*vdd-0.2305*vdd*vdd+0.0000*(vin-1.3) : -0.9606+1.3686*vdd-0.2808*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.3052-0.0036*vdd+0.0006*vdd*vdd+1.0003*(vin-1.3) : 1.3691-0.0460*vdd+0.0076*vdd*vdd+1.0004*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.px)={range_hi ? 0.9309-0.4698*vdd+0.3076*vdd*vdd+0.0005*(vin-1.3) : 1.1988-0.6552*vdd+0.3444*vdd*vdd+0.0017*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0210-0.0134*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0270+1.0172*vdd-0.0027*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3002-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? -0.0827+1.7767*vdd-0.3631*vdd*vdd+0.9997*(vin-1.3) : -0.4742+2.0401*vdd-0.4121*vdd*vdd+0.9987*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? -0.0841+1.7776*vdd-0.3633*vdd*vdd+0.9997*(vin-1.3) : -0.4753+2.0407*vdd-0.4122*vdd*vdd+0.9987*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 1.4687-0.2183*vdd+0.0007*vdd*vdd-0.0064*(vin-1.3) : 0.7853+0.2186*vdd-0.0752*vdd*vdd-0.0054*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4654-0.1229*vdd+0.0220*vdd*vdd+1.0176*(vin-1.3) : 8.4851-3.9308*vdd+0.6541*vdd*vdd+0.9779*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 1.4739-0.2217*vdd+0.0012*vdd*vdd-0.0065*(vin-1.3) : 8.4851-3.9308*vdd+0.6541*vdd*vdd+0.9779*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 7.7746-3.4543*vdd+0.5701*vdd*vdd+0.9811*(vin-1.3) : 8.4849-3.9307*vdd+0.6541*vdd*vdd+0.9779*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -1.2608+1.5467*vdd-0.3134*vdd*vdd-0.0004*(vin-1.3) : -1.5057+1.7163*vdd-0.3469*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.9062+3.5340*vdd-0.7125*vdd*vdd-0.0010*(vin-1.3) : -3.6549+4.0441*vdd-0.8086*vdd*vdd-0.0035*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? -0.0338+1.7445*vdd-0.3577*vdd*vdd+0.9986*(vin-1.3) : -0.4603+2.0309*vdd-0.4105*vdd*vdd+0.9983*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? -0.0182+1.7344*vdd-0.3561*vdd*vdd+0.9982*(vin-1.3) : -0.4540+2.0268*vdd-0.4099*vdd*vdd+0.9982*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0180+1.0114*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0277+1.0176*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tf2)={range_hi ? -0.0179+1.0114*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0277+1.0176*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl2)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.9612+0.2474*vdd-0.0440*vdd*vdd+0.9646*(vin-1.3) : 0.7297+0.4131*vdd-0.0728*vdd*vdd+0.9586*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.9612+0.2474*vdd-0.0440*vdd*vdd+0.9646*(vin-1.3) : 0.7297+0.4131*vdd-0.0728*vdd*vdd+0.9586*(vin-1.3)}
.nodeset v(xdut.xservo.xccomp.1)={range_hi ? 0.9309-0.4698*vdd+0.3076*vdd*vdd+0.0005*(vin-1.3) : 1.1988-0.6552*vdd+0.3444*vdd*vdd+0.0017*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0686+1.0437*vdd-0.0069*vdd*vdd+0.0000*(vin-1.3) : -0.1060+1.0675*vdd-0.0107*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0210-0.0134*vdd+0.0021*vdd*vdd-0.0000*(vin-1.3) : -0.0270+1.0172*vdd-0.0027*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3007-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.9612+0.2474*vdd-0.0440*vdd*vdd+0.9646*(vin-1.3) : 0.7297+0.4131*vdd-0.0728*vdd*vdd+0.9586*(vin-1.3)}
.nodeset v(xdut.xservo.xctf.1)={range_hi ? -0.0180+1.0114*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0277+1.0176*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xctf2.1)={range_hi ? -0.0179+1.0114*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0277+1.0176*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.foot)={range_hi ? -0.0025+0.0012*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0025+0.0012*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.mirror)={range_hi ? -2.5052+1.8050*vdd-0.1020*vdd*vdd+0.0000*(vin-1.3) : -2.5052+1.8050*vdd-0.1020*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.ok_b)={range_hi ? -0.1361+0.0657*vdd-0.0060*vdd*vdd+0.0000*(vin-1.3) : -0.1361+0.0656*vdd-0.0060*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.over)={range_hi ? -0.3267+1.2079*vdd-0.0330*vdd*vdd+0.0000*(vin-1.3) : -0.3267+1.2079*vdd-0.0330*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r1)={range_hi ? 2.1799-1.4066*vdd+0.2441*vdd*vdd+0.0000*(vin-1.3) : 2.1799-1.4066*vdd+0.2441*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r2)={range_hi ? 2.0250-1.3067*vdd+0.2267*vdd*vdd-0.0000*(vin-1.3) : 2.0250-1.3067*vdd+0.2267*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r3)={range_hi ? 1.8701-1.2067*vdd+0.2094*vdd*vdd-0.0000*(vin-1.3) : 1.8701-1.2067*vdd+0.2094*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r4)={range_hi ? 1.7152-1.1068*vdd+0.1921*vdd*vdd+0.0000*(vin-1.3) : 1.7152-1.1068*vdd+0.1921*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r5)={range_hi ? 1.5603-1.0068*vdd+0.1747*vdd*vdd+0.0000*(vin-1.3) : 1.5603-1.0068*vdd+0.1747*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r6)={range_hi ? 1.4054-0.9069*vdd+0.1574*vdd*vdd+0.0000*(vin-1.3) : 1.4054-0.9069*vdd+0.1574*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r7)={range_hi ? 1.2504-0.8070*vdd+0.1400*vdd*vdd+0.0000*(vin-1.3) : 1.2505-0.8070*vdd+0.1400*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r8)={range_hi ? 1.0955-0.7070*vdd+0.1227*vdd*vdd+0.0000*(vin-1.3) : 1.0955-0.7070*vdd+0.1227*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r9)={range_hi ? 0.9406-0.6071*vdd+0.1053*vdd*vdd+0.0000*(vin-1.3) : 0.9406-0.6071*vdd+0.1053*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r10)={range_hi ? 0.7857-0.5071*vdd+0.0880*vdd*vdd+0.0000*(vin-1.3) : 0.7857-0.5071*vdd+0.0880*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r11)={range_hi ? 0.6308-0.4072*vdd+0.0706*vdd*vdd+0.0000*(vin-1.3) : 0.6308-0.4072*vdd+0.0706*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r12)={range_hi ? 0.4759-0.3073*vdd+0.0533*vdd*vdd+0.0000*(vin-1.3) : 0.4759-0.3073*vdd+0.0533*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r13)={range_hi ? 0.3210-0.2073*vdd+0.0360*vdd*vdd+0.0000*(vin-1.3) : 0.3210-0.2073*vdd+0.0360*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r14)={range_hi ? 0.1661-0.1074*vdd+0.0186*vdd*vdd+0.0000*(vin-1.3) : 0.1661-0.1074*vdd+0.0186*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.r15)={range_hi ? 0.0112-0.0074*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3) : 0.0112-0.0074*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.sink)={range_hi ? -0.1370+0.0664*vdd-0.0062*vdd*vdd+0.0000*(vin-1.3) : -0.1370+0.0664*vdd-0.0062*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.src)={range_hi ? 2.3348-1.5065*vdd+0.2614*vdd*vdd+0.0000*(vin-1.3) : 2.3348-1.5066*vdd+0.2614*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap1)={range_hi ? -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0041+0.3355*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.tap2)={range_hi ? -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3) : -0.0039+0.6688*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.under)={range_hi ? 3.1038-1.9584*vdd+0.3289*vdd*vdd-0.0000*(vin-1.3) : 3.1039-1.9585*vdd+0.3289*vdd*vdd+0.0000*(vin-1.3)}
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

* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.param corner_temp={995.0000-861.6667*vdd+172.2222*vdd*vdd} corner_process={-11.0000+3.3333*vdd-0.0000*vdd*vdd}
.param nodeset_dt={corner_temp-(995.0000-861.6667*vdd+172.2222*vdd*vdd)} nodeset_dp={corner_process-(-11.0000+3.3333*vdd-0.0000*vdd*vdd)}
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.i0u)={range_hi ? -4.5343+2.3324*vdd-0.1994*vdd*vdd-0.8177*(vin-1.3)-0.000323*nodeset_dt+0.0372*nodeset_dp : -1.9594+0.6369*vdd+0.1004*vdd*vdd-0.8177*(vin-1.3)+0.000556*nodeset_dt+0.0472*nodeset_dp}
.nodeset v(xdut.i0v1)={range_hi ? -4.6684+2.4318*vdd-0.2171*vdd*vdd-0.8318*(vin-1.3)-0.000368*nodeset_dt+0.0357*nodeset_dp : -2.1621+0.7884*vdd+0.0733*vdd*vdd-0.8339*(vin-1.3)+0.000480*nodeset_dt+0.0449*nodeset_dp}
.nodeset v(xdut.i0v2)={range_hi ? -4.6298+2.4074*vdd-0.2132*vdd*vdd-0.8350*(vin-1.3)-0.000363*nodeset_dt+0.0356*nodeset_dp : -2.0842+0.7395*vdd+0.0810*vdd*vdd-0.8406*(vin-1.3)+0.000489*nodeset_dt+0.0447*nodeset_dp}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7517-0.4003*vdd+0.0321*vdd*vdd+0.0000*(vin-1.3)-0.000301*nodeset_dt-0.0339*nodeset_dp : 1.7517-0.4003*vdd+0.0321*vdd*vdd+0.0000*(vin-1.3)-0.000301*nodeset_dt-0.0339*nodeset_dp}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9024-0.2545*vdd-0.0410*vdd*vdd-0.0000*(vin-1.3)-0.000888*nodeset_dt-0.0865*nodeset_dp : 2.9024-0.2545*vdd-0.0410*vdd*vdd-0.0000*(vin-1.3)-0.000888*nodeset_dt-0.0865*nodeset_dp}
.nodeset v(xdut.n3)={range_hi ? 0.0311+0.6837*vdd-0.1552*vdd*vdd+0.0034*(vin-1.3)-0.000788*nodeset_dt-0.0384*nodeset_dp : 0.0024+0.7021*vdd-0.1582*vdd*vdd+0.0058*(vin-1.3)-0.000793*nodeset_dt-0.0384*nodeset_dp}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.v1)={range_hi ? 1.4563-0.1171*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3)+0.000056*nodeset_dt+0.0019*nodeset_dp : 1.5350-0.1779*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)+0.000095*nodeset_dt+0.0029*nodeset_dp}
.nodeset v(xdut.v2)={range_hi ? 1.4086-0.0871*vdd+0.0163*vdd*vdd+1.0211*(vin-1.3)+0.000049*nodeset_dt+0.0020*nodeset_dp : 1.4387-0.1174*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)+0.000083*nodeset_dt+0.0031*nodeset_dp}
.nodeset v(xdut.vlim)={range_hi ? -5.0349+4.2971*vdd-0.5544*vdd*vdd+0.0000*(vin-1.3)-0.001364*nodeset_dt-0.0210*nodeset_dp : -5.0349+4.2971*vdd-0.5544*vdd*vdd+0.0000*(vin-1.3)-0.001364*nodeset_dt-0.0210*nodeset_dp}
.nodeset v(xdut.vn1)={range_hi ? 1.7986-0.4349*vdd+0.0384*vdd*vdd-0.0000*(vin-1.3)-0.000277*nodeset_dt-0.0340*nodeset_dp : 1.7986-0.4349*vdd+0.0384*vdd*vdd-0.0000*(vin-1.3)-0.000277*nodeset_dt-0.0340*nodeset_dp}
.nodeset v(xdut.vn2)={range_hi ? 0.7909+1.0784*vdd-0.2678*vdd*vdd-0.0000*(vin-1.3)-0.001448*nodeset_dt-0.0900*nodeset_dp : 0.7909+1.0784*vdd-0.2678*vdd*vdd-0.0000*(vin-1.3)-0.001448*nodeset_dt-0.0900*nodeset_dp}
.nodeset v(xdut.vp1)={range_hi ? -3.3854+2.3794*vdd-0.2034*vdd*vdd+0.0000*(vin-1.3)-0.000176*nodeset_dt+0.0297*nodeset_dp : -3.3854+2.3794*vdd-0.2034*vdd*vdd+0.0000*(vin-1.3)-0.000176*nodeset_dt+0.0297*nodeset_dp}
.nodeset v(xdut.vp2)={range_hi ? -4.5540+1.9820*vdd-0.0720*vdd*vdd+0.0000*(vin-1.3)+0.000687*nodeset_dt+0.1018*nodeset_dp : -4.5540+1.9820*vdd-0.0720*vdd*vdd+0.0000*(vin-1.3)+0.000687*nodeset_dt+0.1018*nodeset_dp}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.6646-1.7182*vdd+0.2981*vdd*vdd+0.0000*(vin-1.3)+0.000758*nodeset_dt+0.0096*nodeset_dp : 2.6646-1.7182*vdd+0.2981*vdd*vdd+0.0000*(vin-1.3)+0.000758*nodeset_dt+0.0096*nodeset_dp}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.4980-1.6108*vdd+0.2795*vdd*vdd+0.0000*(vin-1.3)+0.000711*nodeset_dt+0.0090*nodeset_dp : 2.4980-1.6108*vdd+0.2795*vdd*vdd+0.0000*(vin-1.3)+0.000711*nodeset_dt+0.0090*nodeset_dp}
.nodeset v(xdut.xbias.r2)={range_hi ? 2.3315-1.5034*vdd+0.2609*vdd*vdd+0.0000*(vin-1.3)+0.000663*nodeset_dt+0.0084*nodeset_dp : 2.3315-1.5034*vdd+0.2609*vdd*vdd-0.0000*(vin-1.3)+0.000663*nodeset_dt+0.0084*nodeset_dp}
.nodeset v(xdut.xbias.r3)={range_hi ? 2.1649-1.3960*vdd+0.2422*vdd*vdd+0.0000*(vin-1.3)+0.000616*nodeset_dt+0.0078*nodeset_dp : 2.1649-1.3960*vdd+0.2422*vdd*vdd+0.0000*(vin-1.3)+0.000616*nodeset_dt+0.0078*nodeset_dp}
.nodeset v(xdut.xbias.r4)={range_hi ? 1.9984-1.2886*vdd+0.2236*vdd*vdd+0.0000*(vin-1.3)+0.000569*nodeset_dt+0.0072*nodeset_dp : 1.9984-1.2886*vdd+0.2236*vdd*vdd+0.0000*(vin-1.3)+0.000569*nodeset_dt+0.0072*nodeset_dp}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.8319-1.1812*vdd+0.2050*vdd*vdd+0.0000*(vin-1.3)+0.000521*nodeset_dt+0.0066*nodeset_dp : 1.8319-1.1812*vdd+0.2050*vdd*vdd+0.0000*(vin-1.3)+0.000521*nodeset_dt+0.0066*nodeset_dp}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.6653-1.0739*vdd+0.1863*vdd*vdd+0.0000*(vin-1.3)+0.000474*nodeset_dt+0.0060*nodeset_dp : 1.6653-1.0739*vdd+0.1863*vdd*vdd+0.0000*(vin-1.3)+0.000474*nodeset_dt+0.0060*nodeset_dp}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.4988-0.9665*vdd+0.1677*vdd*vdd+0.0000*(vin-1.3)+0.000426*nodeset_dt+0.0054*nodeset_dp : 1.4988-0.9665*vdd+0.1677*vdd*vdd+0.0000*(vin-1.3)+0.000426*nodeset_dt+0.0054*nodeset_dp}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.3323-0.8591*vdd+0.1491*vdd*vdd+0.0000*(vin-1.3)+0.000379*nodeset_dt+0.0048*nodeset_dp : 1.3323-0.8591*vdd+0.1491*vdd*vdd+0.0000*(vin-1.3)+0.000379*nodeset_dt+0.0048*nodeset_dp}
.nodeset v(xdut.xbias.r9)={range_hi ? 1.1657-0.7517*vdd+0.1304*vdd*vdd+0.0000*(vin-1.3)+0.000332*nodeset_dt+0.0042*nodeset_dp : 1.1657-0.7517*vdd+0.1304*vdd*vdd+0.0000*(vin-1.3)+0.000332*nodeset_dt+0.0042*nodeset_dp}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.9992-0.6443*vdd+0.1118*vdd*vdd+0.0000*(vin-1.3)+0.000284*nodeset_dt+0.0036*nodeset_dp : 0.9992-0.6443*vdd+0.1118*vdd*vdd+0.0000*(vin-1.3)+0.000284*nodeset_dt+0.0036*nodeset_dp}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.8327-0.5369*vdd+0.0932*vdd*vdd-0.0000*(vin-1.3)+0.000237*nodeset_dt+0.0030*nodeset_dp : 0.8327-0.5369*vdd+0.0932*vdd*vdd+0.0000*(vin-1.3)+0.000237*nodeset_dt+0.0030*nodeset_dp}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.6661-0.4295*vdd+0.0745*vdd*vdd+0.0000*(vin-1.3)+0.000190*nodeset_dt+0.0024*nodeset_dp : 0.6661-0.4295*vdd+0.0745*vdd*vdd+0.0000*(vin-1.3)+0.000190*nodeset_dt+0.0024*nodeset_dp}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4996-0.3222*vdd+0.0559*vdd*vdd+0.0000*(vin-1.3)+0.000142*nodeset_dt+0.0018*nodeset_dp : 0.4996-0.3222*vdd+0.0559*vdd*vdd+0.0000*(vin-1.3)+0.000142*nodeset_dt+0.0018*nodeset_dp}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.3331-0.2148*vdd+0.0373*vdd*vdd+0.0000*(vin-1.3)+0.000095*nodeset_dt+0.0012*nodeset_dp : 0.3331-0.2148*vdd+0.0373*vdd*vdd+0.0000*(vin-1.3)+0.000095*nodeset_dt+0.0012*nodeset_dp}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1665-0.1074*vdd+0.0186*vdd*vdd+0.0000*(vin-1.3)+0.000047*nodeset_dt+0.0006*nodeset_dp : 0.1665-0.1074*vdd+0.0186*vdd*vdd+0.0000*(vin-1.3)+0.000047*nodeset_dt+0.0006*nodeset_dp}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.1633+0.7113*vdd-0.1028*vdd*vdd+0.0000*(vin-1.3)-0.000239*nodeset_dt+0.0023*nodeset_dp : -1.1633+0.7113*vdd-0.1028*vdd*vdd+0.0000*(vin-1.3)-0.000239*nodeset_dt+0.0023*nodeset_dp}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7235+0.4419*vdd-0.0637*vdd*vdd+0.0000*(vin-1.3)-0.000144*nodeset_dt+0.0015*nodeset_dp : -0.7235+0.4419*vdd-0.0637*vdd*vdd+0.0000*(vin-1.3)-0.000144*nodeset_dt+0.0015*nodeset_dp}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3396+0.2071*vdd-0.0297*vdd*vdd+0.0000*(vin-1.3)-0.000066*nodeset_dt+0.0007*nodeset_dp : -0.3396+0.2071*vdd-0.0297*vdd*vdd+0.0000*(vin-1.3)-0.000066*nodeset_dt+0.0007*nodeset_dp}
.nodeset v(xdut.xbias.start)={range_hi ? -1.6748+1.0252*vdd-0.1488*vdd*vdd+0.0000*(vin-1.3)-0.000359*nodeset_dt+0.0031*nodeset_dp : -1.6748+1.0252*vdd-0.1488*vdd*vdd+0.0000*(vin-1.3)-0.000359*nodeset_dt+0.0031*nodeset_dp}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0176-0.0114*vdd+0.0019*vdd*vdd+0.0000*(vin-1.3)+0.000005*nodeset_dt+0.0000*nodeset_dp : 0.0176-0.0114*vdd+0.0019*vdd*vdd+0.0000*(vin-1.3)+0.000005*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.vn)={range_hi ? 6.1164-3.1667*vdd+0.5092*vdd*vdd+0.0000*(vin-1.3)+0.000873*nodeset_dt-0.0192*nodeset_dp : 6.1164-3.1667*vdd+0.5092*vdd*vdd+0.0000*(vin-1.3)+0.000873*nodeset_dt-0.0192*nodeset_dp}
.nodeset v(xdut.xbias.vn_copy)={range_hi ? 6.1690-3.1328*vdd+0.4971*vdd*vdd+0.0000*(vin-1.3)+0.000713*nodeset_dt-0.0196*nodeset_dp : 6.1690-3.1328*vdd+0.4971*vdd*vdd+0.0000*(vin-1.3)+0.000713*nodeset_dt-0.0196*nodeset_dp}
.nodeset v(xdut.xbias.vp)={range_hi ? -5.8513+4.0156*vdd-0.4921*vdd*vdd+0.0000*(vin-1.3)-0.001017*nodeset_dt+0.0204*nodeset_dp : -5.8513+4.0156*vdd-0.4921*vdd*vdd+0.0000*(vin-1.3)-0.001017*nodeset_dt+0.0204*nodeset_dp}
.nodeset v(xdut.xbias.xr1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr5.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr6.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr7.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr8.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr9.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr10.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr11.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr12.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr13.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr14.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr15.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbias.xr16.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5658+0.3306*vdd-0.0981*vdd*vdd-0.1090*(vin-1.3)-0.000681*nodeset_dt-0.0405*nodeset_dp : 0.8005+0.1805*vdd-0.0722*vdd*vdd-0.1189*(vin-1.3)-0.000612*nodeset_dt-0.0401*nodeset_dp}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5624+0.3335*vdd-0.0987*vdd*vdd-0.1097*(vin-1.3)-0.000683*nodeset_dt-0.0406*nodeset_dp : 0.7926+0.1871*vdd-0.0734*vdd*vdd-0.1199*(vin-1.3)-0.000616*nodeset_dt-0.0403*nodeset_dp}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0842+0.2399*vdd+0.1580*vdd*vdd-0.1758*(vin-1.3)+0.000631*nodeset_dt+0.0336*nodeset_dp : -0.1300+0.2709*vdd+0.1529*vdd*vdd-0.1770*(vin-1.3)+0.000622*nodeset_dt+0.0334*nodeset_dp}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0688+0.2302*vdd+0.1596*vdd*vdd-0.1765*(vin-1.3)+0.000633*nodeset_dt+0.0336*nodeset_dp : -0.1004+0.2522*vdd+0.1558*vdd*vdd-0.1782*(vin-1.3)+0.000626*nodeset_dt+0.0333*nodeset_dp}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0078+0.1783*vdd+0.1682*vdd*vdd-0.1732*(vin-1.3)+0.000645*nodeset_dt+0.0341*nodeset_dp : 0.0078+0.1783*vdd+0.1682*vdd*vdd-0.1732*(vin-1.3)+0.000645*nodeset_dt+0.0341*nodeset_dp}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.2971+2.9954*vdd-0.3126*vdd*vdd+0.0011*(vin-1.3)-0.000511*nodeset_dt+0.0269*nodeset_dp : -1.7299+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)+0.000366*nodeset_dt+0.0369*nodeset_dp}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.2971+2.9954*vdd-0.3126*vdd*vdd+0.0011*(vin-1.3)-0.000511*nodeset_dt+0.0269*nodeset_dp : -1.7299+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)+0.000366*nodeset_dt+0.0369*nodeset_dp}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.2972+2.9954*vdd-0.3127*vdd*vdd+0.0011*(vin-1.3)-0.000511*nodeset_dt+0.0269*nodeset_dp : -1.7300+1.3050*vdd-0.0138*vdd*vdd+0.0005*(vin-1.3)+0.000366*nodeset_dt+0.0369*nodeset_dp}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0313+0.6836*vdd-0.1552*vdd*vdd+0.0034*(vin-1.3)-0.000788*nodeset_dt-0.0384*nodeset_dp : 0.0027+0.7019*vdd-0.1582*vdd*vdd+0.0058*(vin-1.3)-0.000793*nodeset_dt-0.0384*nodeset_dp}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0314+0.6835*vdd-0.1552*vdd*vdd+0.0034*(vin-1.3)-0.000788*nodeset_dt-0.0384*nodeset_dp : 0.0040+0.7010*vdd-0.1580*vdd*vdd+0.0059*(vin-1.3)-0.000793*nodeset_dt-0.0384*nodeset_dp}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3500+0.4163*vdd+0.1120*vdd*vdd-0.1314*(vin-1.3)+0.000304*nodeset_dt+0.0560*nodeset_dp : -0.3654+0.4273*vdd+0.1101*vdd*vdd-0.1318*(vin-1.3)+0.000298*nodeset_dt+0.0558*nodeset_dp}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3432+0.4120*vdd+0.1127*vdd*vdd-0.1319*(vin-1.3)+0.000305*nodeset_dt+0.0560*nodeset_dp : -0.3517+0.4187*vdd+0.1115*vdd*vdd-0.1328*(vin-1.3)+0.000300*nodeset_dt+0.0558*nodeset_dp}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3203+0.3952*vdd+0.1157*vdd*vdd-0.1292*(vin-1.3)+0.000311*nodeset_dt+0.0562*nodeset_dp : -0.3203+0.3952*vdd+0.1157*vdd*vdd-0.1292*(vin-1.3)+0.000311*nodeset_dt+0.0562*nodeset_dp}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4350-0.1033*vdd+0.0186*vdd*vdd+1.0133*(vin-1.3)+0.000050*nodeset_dt+0.0015*nodeset_dp : 1.5351-0.1780*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)+0.000095*nodeset_dt+0.0029*nodeset_dp}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5118+0.3856*vdd-0.1032*vdd*vdd-0.0014*(vin-1.3)-0.000643*nodeset_dt-0.0371*nodeset_dp : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt-0.0000*nodeset_dp}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4563-0.1171*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3)+0.000056*nodeset_dt+0.0019*nodeset_dp : 1.5351-0.1780*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)+0.000095*nodeset_dt+0.0029*nodeset_dp}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.6964-0.0996*vdd-0.0227*vdd*vdd+1.0150*(vin-1.3)-0.000486*nodeset_dt-0.0372*nodeset_dp : 20.8039-13.3934*vdd+2.2265*vdd*vdd+0.9721*(vin-1.3)+0.004416*nodeset_dt+0.0288*nodeset_dp}
.nodeset v(xdut.xbq.xk1_tc0)={range_hi ? 1.4563-0.1171*vdd+0.0211*vdd*vdd+1.0172*(vin-1.3)+0.000056*nodeset_dt+0.0019*nodeset_dp : 1.5351-0.1780*vdd+0.0322*vdd*vdd+1.0199*(vin-1.3)+0.000095*nodeset_dt+0.0029*nodeset_dp}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.7831-0.1570*vdd-0.0130*vdd*vdd+1.0118*(vin-1.3)-0.000468*nodeset_dt-0.0371*nodeset_dp : -0.0025+1.0016*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3875-0.0734*vdd+0.0138*vdd*vdd+1.0172*(vin-1.3)+0.000043*nodeset_dt+0.0016*nodeset_dp : 1.4388-0.1175*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)+0.000083*nodeset_dt+0.0031*nodeset_dp}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5119+0.3855*vdd-0.1032*vdd*vdd-0.0014*(vin-1.3)-0.000643*nodeset_dt-0.0371*nodeset_dp : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)+0.000000*nodeset_dt-0.0000*nodeset_dp}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.4086-0.0871*vdd+0.0163*vdd*vdd+1.0211*(vin-1.3)+0.000049*nodeset_dt+0.0020*nodeset_dp : 1.4388-0.1175*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)+0.000083*nodeset_dt+0.0031*nodeset_dp}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6488-0.0696*vdd-0.0274*vdd*vdd+1.0189*(vin-1.3)-0.000493*nodeset_dt-0.0371*nodeset_dp : 20.7108-13.3349*vdd+2.2173*vdd*vdd+0.9800*(vin-1.3)+0.004405*nodeset_dt+0.0291*nodeset_dp}
.nodeset v(xdut.xbq.xk2_tc0)={range_hi ? 1.4086-0.0871*vdd+0.0163*vdd*vdd+1.0211*(vin-1.3)+0.000049*nodeset_dt+0.0020*nodeset_dp : 1.4388-0.1175*vdd+0.0227*vdd*vdd+1.0281*(vin-1.3)+0.000083*nodeset_dt+0.0031*nodeset_dp}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7359-0.1273*vdd-0.0177*vdd*vdd+1.0157*(vin-1.3)-0.000475*nodeset_dt-0.0370*nodeset_dp : -0.0025+1.0016*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)-0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8766+0.1754*vdd-0.0573*vdd*vdd+0.2730*(vin-1.3)-0.000421*nodeset_dt-0.0277*nodeset_dp : 0.2370+0.5838*vdd-0.1271*vdd*vdd+0.2914*(vin-1.3)-0.000593*nodeset_dt-0.0286*nodeset_dp}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.8854+0.1680*vdd-0.0559*vdd*vdd+0.2747*(vin-1.3)-0.000416*nodeset_dt-0.0276*nodeset_dp : 0.2553+0.5685*vdd-0.1242*vdd*vdd+0.2938*(vin-1.3)-0.000582*nodeset_dt-0.0283*nodeset_dp}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2701-0.0036*vdd+0.1911*vdd*vdd-0.5001*(vin-1.3)+0.000644*nodeset_dt+0.0247*nodeset_dp : 0.2289+0.0278*vdd+0.1854*vdd*vdd-0.5014*(vin-1.3)+0.000625*nodeset_dt+0.0242*nodeset_dp}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0402+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)-0.000788*nodeset_dt-0.0382*nodeset_dp : 0.0402+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)-0.000788*nodeset_dt-0.0382*nodeset_dp}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2934-0.0183*vdd+0.1934*vdd*vdd-0.5020*(vin-1.3)+0.000648*nodeset_dt+0.0247*nodeset_dp : 0.2761-0.0018*vdd+0.1901*vdd*vdd-0.5055*(vin-1.3)+0.000631*nodeset_dt+0.0241*nodeset_dp}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0403+0.6786*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)-0.000788*nodeset_dt-0.0382*nodeset_dp : 0.0404+0.6786*vdd-0.1538*vdd*vdd-0.0017*(vin-1.3)-0.000788*nodeset_dt-0.0382*nodeset_dp}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)+0.000672*nodeset_dt+0.0256*nodeset_dp : 0.3505-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)+0.000672*nodeset_dt+0.0256*nodeset_dp}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0403+0.6785*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)-0.000788*nodeset_dt-0.0382*nodeset_dp : 0.0403+0.6785*vdd-0.1538*vdd*vdd-0.0016*(vin-1.3)-0.000788*nodeset_dt-0.0382*nodeset_dp}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3367+1.7177*vdd-0.1089*vdd*vdd-0.4159*(vin-1.3)-0.000185*nodeset_dt+0.0178*nodeset_dp : -1.0838+0.8962*vdd+0.0363*vdd*vdd-0.4170*(vin-1.3)+0.000239*nodeset_dt+0.0224*nodeset_dp}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3158+1.7045*vdd-0.1068*vdd*vdd-0.4170*(vin-1.3)-0.000181*nodeset_dt+0.0178*nodeset_dp : -1.0440+0.8711*vdd+0.0402*vdd*vdd-0.4201*(vin-1.3)+0.000244*nodeset_dt+0.0224*nodeset_dp}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.2697+1.6680*vdd-0.1000*vdd*vdd-0.4089*(vin-1.3)-0.000162*nodeset_dt+0.0186*nodeset_dp : -0.9824+0.8204*vdd+0.0499*vdd*vdd-0.4089*(vin-1.3)+0.000277*nodeset_dt+0.0236*nodeset_dp}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7515-0.4001*vdd+0.0321*vdd*vdd+0.0000*(vin-1.3)-0.000301*nodeset_dt-0.0339*nodeset_dp : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)+0.000000*nodeset_dt+0.0000*nodeset_dp}
.nodeset v(xdut.xls.c3)={range_hi ? 1.7761-0.4253*vdd+0.0377*vdd*vdd-0.0000*(vin-1.3)-0.000274*nodeset_dt-0.0335*nodeset_dp : 1.7761-0.4253*vdd+0.0377*vdd*vdd-0.0000*(vin-1.3)-0.000274*nodeset_dt-0.0335*nodeset_dp}
.nodeset v(xdut.xls.na)={range_hi ? 0.0473+0.6791*vdd-0.1549*vdd*vdd-0.0000*(vin-1.3)-0.000795*nodeset_dt-0.0387*nodeset_dp : 0.0473+0.6791*vdd-0.1549*vdd*vdd-0.0000*(vin-1.3)-0.000795*nodeset_dt-0.0387*nodeset_dp}
.nodeset v(xdut.xls.pa)={range_hi ? -2.0825+1.5384*vdd-0.0545*vdd*vdd+0.0000*(vin-1.3)+0.000238*nodeset_dt+0.0370*nodeset_dp : -2.0825+1.5384*vdd-0.0545*vdd*vdd+0.0000*(vin-1.3)+0.000238*nodeset_dt+0.0370*nodeset_dp}
.nodeset v(xdut.xls.ra)={range_hi ? -5.3268+3.6954*vdd-0.4467*vdd*vdd+0.0000*(vin-1.3)-0.000945*nodeset_dt+0.0250*nodeset_dp : -5.3268+3.6954*vdd-0.4467*vdd*vdd+0.0000*(vin-1.3)-0.000945*nodeset_dt+0.0250*nodeset_dp}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7152-0.1446*vdd-0.0573*vdd*vdd-0.0000*(vin-1.3)-0.000902*nodeset_dt-0.0863*nodeset_dp : 2.7152-0.1446*vdd-0.0573*vdd*vdd-0.0000*(vin-1.3)-0.000902*nodeset_dt-0.0863*nodeset_dp}

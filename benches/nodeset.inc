* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6044+2.3788*vdd-0.2074*vdd*vdd-0.8177*(vin-1.3) : -1.9947+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7315+2.4737*vdd-0.2245*vdd*vdd-0.8318*(vin-1.3) : -2.1181+0.7597*vdd+0.0776*vdd*vdd-0.8343*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6922+2.4488*vdd-0.2205*vdd*vdd-0.8349*(vin-1.3) : -2.0371+0.7087*vdd+0.0856*vdd*vdd-0.8410*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -4.6008+2.3770*vdd-0.2072*vdd*vdd-0.8175*(vin-1.3) : -1.9689+0.6444*vdd+0.0987*vdd*vdd-0.8179*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7850-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7850-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9684-0.2967*vdd-0.0339*vdd*vdd+0.0000*(vin-1.3) : 2.9684-0.2967*vdd-0.0339*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.6363+0.5723*vdd+0.1172*vdd*vdd+0.0000*(vin-1.3) : -0.1540+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? -0.1539+0.2544*vdd+0.1741*vdd*vdd+0.0000*(vin-1.3) : 0.4992-0.1776*vdd+0.2524*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0448+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0138+0.6946*vdd-0.1569*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4477-0.1116*vdd+0.0202*vdd*vdd+1.0171*(vin-1.3) : 1.4399-0.1153*vdd+0.0220*vdd*vdd+1.0202*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.3992-0.0809*vdd+0.0153*vdd*vdd+1.0210*(vin-1.3) : 1.3401-0.0524*vdd+0.0121*vdd*vdd+1.0285*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.1804-0.7525*vdd+0.1753*vdd*vdd+1.0012*(vin-1.3) : 1.3415-0.8590*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.1688+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3) : -5.1688+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.8325-0.4568*vdd+0.0421*vdd*vdd+0.0000*(vin-1.3) : 1.8325-0.4568*vdd+0.0421*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.8275+1.0545*vdd-0.2636*vdd*vdd+0.0000*(vin-1.3) : 0.8275+1.0545*vdd-0.2636*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vok)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -3.4433+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3) : -3.4433+2.4177*vdd-0.2101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -4.6366+2.0366*vdd-0.0816*vdd*vdd+0.0000*(vin-1.3) : -4.6366+2.0366*vdd-0.0816*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.7021-1.7429*vdd+0.3024*vdd*vdd+0.0000*(vin-1.3) : 2.7021-1.7429*vdd+0.3024*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup1)={range_hi ? 0.1081+0.9415*vdd+0.0055*vdd*vdd+0.0000*(vin-1.3) : 0.1081+0.9415*vdd+0.0055*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup2)={range_hi ? 0.2185+0.8818*vdd+0.0111*vdd*vdd+0.0000*(vin-1.3) : 0.2185+0.8818*vdd+0.0111*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup3)={range_hi ? 0.3315+0.8208*vdd+0.0168*vdd*vdd+0.0000*(vin-1.3) : 0.3315+0.8208*vdd+0.0168*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup4)={range_hi ? 0.4472+0.7584*vdd+0.0226*vdd*vdd+0.0000*(vin-1.3) : 0.4472+0.7584*vdd+0.0226*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup5)={range_hi ? 0.5659+0.6944*vdd+0.0285*vdd*vdd+0.0000*(vin-1.3) : 0.5659+0.6944*vdd+0.0285*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup6)={range_hi ? 0.6880+0.6287*vdd+0.0345*vdd*vdd+0.0000*(vin-1.3) : 0.6880+0.6287*vdd+0.0345*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup7)={range_hi ? 0.8139+0.5610*vdd+0.0407*vdd*vdd+0.0000*(vin-1.3) : 0.8139+0.5610*vdd+0.0407*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup8)={range_hi ? 0.9439+0.4911*vdd+0.0470*vdd*vdd+0.0000*(vin-1.3) : 0.9439+0.4911*vdd+0.0470*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup9)={range_hi ? 1.0787+0.4188*vdd+0.0535*vdd*vdd+0.0000*(vin-1.3) : 1.0787+0.4188*vdd+0.0535*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup10)={range_hi ? 1.2188+0.3436*vdd+0.0603*vdd*vdd+0.0000*(vin-1.3) : 1.2188+0.3436*vdd+0.0603*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup11)={range_hi ? 1.3652+0.2652*vdd+0.0672*vdd*vdd+0.0000*(vin-1.3) : 1.3652+0.2652*vdd+0.0672*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup12)={range_hi ? 1.5189+0.1830*vdd+0.0745*vdd*vdd+0.0000*(vin-1.3) : 1.5189+0.1830*vdd+0.0745*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup13)={range_hi ? 1.6813+0.0961*vdd+0.0821*vdd*vdd+0.0000*(vin-1.3) : 1.6813+0.0961*vdd+0.0821*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup14)={range_hi ? 1.8544+0.0037*vdd+0.0902*vdd*vdd+0.0000*(vin-1.3) : 1.8544+0.0037*vdd+0.0902*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup15)={range_hi ? 2.0409-0.0958*vdd+0.0987*vdd*vdd+0.0000*(vin-1.3) : 2.0409-0.0958*vdd+0.0987*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup16)={range_hi ? 2.2451-0.2045*vdd+0.1080*vdd*vdd+0.0000*(vin-1.3) : 2.2451-0.2045*vdd+0.1080*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup17)={range_hi ? 2.4737-0.3260*vdd+0.1182*vdd*vdd+0.0000*(vin-1.3) : 2.4737-0.3260*vdd+0.1182*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup18)={range_hi ? 2.7402-0.4672*vdd+0.1297*vdd*vdd+0.0000*(vin-1.3) : 2.7402-0.4672*vdd+0.1297*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup19)={range_hi ? 3.0763-0.6443*vdd+0.1434*vdd*vdd+0.0000*(vin-1.3) : 3.0763-0.6443*vdd+0.1434*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.5332-1.6340*vdd+0.2835*vdd*vdd+0.0000*(vin-1.3) : 2.5332-1.6340*vdd+0.2835*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 2.3644-1.5251*vdd+0.2646*vdd*vdd+0.0000*(vin-1.3) : 2.3644-1.5251*vdd+0.2646*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 2.1955-1.4161*vdd+0.2457*vdd*vdd+0.0000*(vin-1.3) : 2.1955-1.4161*vdd+0.2457*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 2.0266-1.3072*vdd+0.2268*vdd*vdd+0.0000*(vin-1.3) : 2.0266-1.3072*vdd+0.2268*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.8577-1.1983*vdd+0.2079*vdd*vdd+0.0000*(vin-1.3) : 1.8577-1.1983*vdd+0.2079*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.6888-1.0893*vdd+0.1890*vdd*vdd+0.0000*(vin-1.3) : 1.6888-1.0893*vdd+0.1890*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.5199-0.9804*vdd+0.1701*vdd*vdd+0.0000*(vin-1.3) : 1.5199-0.9804*vdd+0.1701*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.3511-0.8715*vdd+0.1512*vdd*vdd+0.0000*(vin-1.3) : 1.3511-0.8715*vdd+0.1512*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 1.1822-0.7625*vdd+0.1323*vdd*vdd+0.0000*(vin-1.3) : 1.1822-0.7625*vdd+0.1323*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 1.0133-0.6536*vdd+0.1134*vdd*vdd+0.0000*(vin-1.3) : 1.0133-0.6536*vdd+0.1134*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.8444-0.5447*vdd+0.0945*vdd*vdd+0.0000*(vin-1.3) : 0.8444-0.5447*vdd+0.0945*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.6755-0.4357*vdd+0.0756*vdd*vdd+0.0000*(vin-1.3) : 0.6755-0.4357*vdd+0.0756*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.5066-0.3268*vdd+0.0567*vdd*vdd+0.0000*(vin-1.3) : 0.5066-0.3268*vdd+0.0567*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.3378-0.2179*vdd+0.0378*vdd*vdd+0.0000*(vin-1.3) : 0.3378-0.2179*vdd+0.0378*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1689-0.1089*vdd+0.0189*vdd*vdd+0.0000*(vin-1.3) : 0.1689-0.1089*vdd+0.0189*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.1857+0.7321*vdd-0.1067*vdd*vdd+0.0000*(vin-1.3) : -1.1857+0.7321*vdd-0.1067*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.7358+0.4538*vdd-0.0659*vdd*vdd+0.0000*(vin-1.3) : -0.7358+0.4538*vdd-0.0659*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3447+0.2124*vdd-0.0307*vdd*vdd+0.0000*(vin-1.3) : -0.3447+0.2124*vdd-0.0307*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -1.7122+1.0584*vdd-0.1549*vdd*vdd+0.0000*(vin-1.3) : -1.7122+1.0584*vdd-0.1549*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0187-0.0121*vdd+0.0020*vdd*vdd-0.0000*(vin-1.3) : 0.0187-0.0121*vdd+0.0020*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved1)={range_hi ? -0.5738+1.3752*vdd-0.0662*vdd*vdd+0.0000*(vin-1.3) : -0.5738+1.3752*vdd-0.0662*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved2)={range_hi ? -1.2618+1.8250*vdd-0.1456*vdd*vdd+0.0000*(vin-1.3) : -1.2618+1.8250*vdd-0.1456*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved3)={range_hi ? -2.1697+2.4186*vdd-0.2505*vdd*vdd+0.0000*(vin-1.3) : -2.1697+2.4186*vdd-0.2505*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 6.2082-3.2268*vdd+0.5196*vdd*vdd+0.0000*(vin-1.3) : 6.2082-3.2268*vdd+0.5196*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vp)={range_hi ? -5.9434+4.0766*vdd-0.5027*vdd*vdd+0.0000*(vin-1.3) : -5.9434+4.0766*vdd-0.5027*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.5872+0.3166*vdd-0.0957*vdd*vdd-0.1088*(vin-1.3) : 0.8308+0.1606*vdd-0.0688*vdd*vdd-0.1188*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.5841+0.3193*vdd-0.0962*vdd*vdd-0.1095*(vin-1.3) : 0.8271+0.1644*vdd-0.0695*vdd*vdd-0.1198*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.0573+0.2224*vdd+0.1608*vdd*vdd-0.1831*(vin-1.3) : -0.0752+0.2354*vdd+0.1585*vdd*vdd-0.1832*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.0414+0.2122*vdd+0.1624*vdd*vdd-0.1838*(vin-1.3) : -0.0439+0.2156*vdd+0.1616*vdd*vdd-0.1844*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0313+0.1628*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -4.3669+3.0416*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7650+1.3283*vdd-0.0178*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -4.3670+3.0416*vdd-0.3207*vdd*vdd+0.0012*(vin-1.3) : -1.7651+1.3283*vdd-0.0178*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -4.3670+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7651+1.3283*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? 0.0451+0.6746*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0145+0.6941*vdd-0.1568*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? 0.0452+0.6745*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0155+0.6934*vdd-0.1567*vdd*vdd+0.0060*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3476+0.4148*vdd+0.1123*vdd*vdd-0.1317*(vin-1.3) : -0.3499+0.4173*vdd+0.1117*vdd*vdd-0.1321*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3407+0.4103*vdd+0.1130*vdd*vdd-0.1322*(vin-1.3) : -0.3357+0.4083*vdd+0.1131*vdd*vdd-0.1331*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3) : -0.3192+0.3945*vdd+0.1158*vdd*vdd-0.1295*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4251-0.0969*vdd+0.0175*vdd*vdd+1.0132*(vin-1.3) : 1.4400-0.1154*vdd+0.0220*vdd*vdd+1.0202*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.5313+0.3729*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 2.2267-1.3875*vdd+0.2204*vdd*vdd+0.0426*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4478-0.1116*vdd+0.0202*vdd*vdd+1.0171*(vin-1.3) : 1.4400-0.1154*vdd+0.0220*vdd*vdd+1.0202*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.7162-0.1129*vdd-0.0203*vdd*vdd+1.0149*(vin-1.3) : 20.4307-13.1703*vdd+2.1932*vdd*vdd+0.9735*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.8045-0.1714*vdd-0.0104*vdd*vdd+1.0117*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3768-0.0664*vdd+0.0127*vdd*vdd+1.0170*(vin-1.3) : 1.3402-0.0525*vdd+0.0121*vdd*vdd+1.0285*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.5314+0.3728*vdd-0.1010*vdd*vdd-0.0014*(vin-1.3) : 2.2734-1.4165*vdd+0.2249*vdd*vdd+0.0428*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.3992-0.0809*vdd+0.0153*vdd*vdd+1.0210*(vin-1.3) : 1.3402-0.0525*vdd+0.0121*vdd*vdd+1.0285*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.6678-0.0823*vdd-0.0251*vdd*vdd+1.0187*(vin-1.3) : 20.2845-13.0806*vdd+2.1795*vdd*vdd+0.9815*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.7564-0.1410*vdd-0.0152*vdd*vdd+1.0155*(vin-1.3) : -0.0024+1.0015*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.8917+0.1656*vdd-0.0556*vdd*vdd+0.2727*(vin-1.3) : 0.2294+0.5890*vdd-0.1279*vdd*vdd+0.2912*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.8997+0.1587*vdd-0.0543*vdd*vdd+0.2743*(vin-1.3) : 0.2375+0.5804*vdd-0.1261*vdd*vdd+0.2937*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2743-0.0063*vdd+0.1915*vdd*vdd-0.5001*(vin-1.3) : 0.2766-0.0036*vdd+0.1905*vdd*vdd-0.5016*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? 0.0543+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2980-0.0213*vdd+0.1939*vdd*vdd-0.5020*(vin-1.3) : 0.3256-0.0345*vdd+0.1954*vdd*vdd-0.5057*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? 0.0544+0.6694*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0545+0.6693*vdd-0.1522*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3504-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3) : 0.3504-0.0632*vdd+0.2018*vdd*vdd-0.4917*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.3683+1.7387*vdd-0.1126*vdd*vdd-0.4159*(vin-1.3) : -1.0618+0.8818*vdd+0.0384*vdd*vdd-0.4172*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.3469+1.7251*vdd-0.1104*vdd*vdd-0.4170*(vin-1.3) : -1.0204+0.8556*vdd+0.0426*vdd*vdd-0.4202*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.3047+1.6912*vdd-0.1041*vdd*vdd-0.4089*(vin-1.3) : -1.0001+0.8321*vdd+0.0478*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.7850-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.8094-0.4469*vdd+0.0415*vdd*vdd+0.0000*(vin-1.3) : 1.8094-0.4469*vdd+0.0415*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? 0.0615+0.6698*vdd-0.1533*vdd*vdd+0.0000*(vin-1.3) : 0.0615+0.6698*vdd-0.1533*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -2.1219+1.5645*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3) : -2.1219+1.5645*vdd-0.0591*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -5.4484+3.7751*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3) : -5.4484+3.7751*vdd-0.4602*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.7713-0.1811*vdd-0.0510*vdd*vdd+0.0000*(vin-1.3) : 2.7713-0.1811*vdd-0.0510*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? 0.0316+0.1626*vdd+0.1707*vdd*vdd-0.1804*(vin-1.3) : 0.0378+0.1588*vdd+0.1713*vdd*vdd-0.1797*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -4.3670+3.0417*vdd-0.3207*vdd*vdd+0.0011*(vin-1.3) : -1.7651+1.3283*vdd-0.0179*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3554-0.0361*vdd+0.0061*vdd*vdd+1.0024*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3189+0.3943*vdd+0.1158*vdd*vdd-0.1296*(vin-1.3) : -0.3151+0.3919*vdd+0.1162*vdd*vdd-0.1296*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.1676-0.7398*vdd+0.1727*vdd*vdd+0.9946*(vin-1.3) : 1.3416-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.5378+0.3705*vdd-0.1007*vdd*vdd-0.0021*(vin-1.3) : 3.7806-2.4045*vdd+0.3835*vdd*vdd+0.0384*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead1)={range_hi ? 1.1804-0.7525*vdd+0.1753*vdd*vdd+1.0012*(vin-1.3) : 1.3415-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead2)={range_hi ? 1.1804-0.7525*vdd+0.1754*vdd*vdd+1.0012*(vin-1.3) : 1.3416-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.lead3)={range_hi ? 1.1804-0.7525*vdd+0.1754*vdd*vdd+1.0012*(vin-1.3) : 1.3416-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.plate)={range_hi ? 1.1804-0.7525*vdd+0.1754*vdd*vdd+1.0012*(vin-1.3) : 1.3416-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.4547-0.7553*vdd+0.1350*vdd*vdd+0.9976*(vin-1.3) : 28.4498-18.1837*vdd+2.9265*vdd*vdd+0.5842*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.6186-0.8430*vdd+0.1482*vdd*vdd+0.8738*(vin-1.3) : -0.0025+1.0016*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.1804-0.7525*vdd+0.1754*vdd*vdd+1.0012*(vin-1.3) : 1.3416-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.1676-0.7398*vdd+0.1727*vdd*vdd+0.9946*(vin-1.3) : 1.3416-0.8591*vdd+0.1950*vdd*vdd+1.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xrz4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.8792+0.1749*vdd-0.0573*vdd*vdd+0.2711*(vin-1.3) : 0.2179+0.5975*vdd-0.1295*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.8792+0.1749*vdd-0.0573*vdd*vdd+0.2711*(vin-1.3) : 0.2179+0.5975*vdd-0.1295*vdd*vdd+0.2900*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3520-0.0641*vdd+0.2019*vdd*vdd-0.4918*(vin-1.3) : 0.3655-0.0727*vdd+0.2032*vdd*vdd-0.4920*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3) : 0.0544+0.6693*vdd-0.1522*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3520-0.0641*vdd+0.2019*vdd*vdd-0.4918*(vin-1.3) : 0.3655-0.0727*vdd+0.2032*vdd*vdd-0.4920*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -2.3023+1.6900*vdd-0.1039*vdd*vdd-0.4086*(vin-1.3) : -0.9868+0.8240*vdd+0.0490*vdd*vdd-0.4089*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -4.6008+2.3770*vdd-0.2072*vdd*vdd-0.8175*(vin-1.3) : -1.9689+0.6444*vdd+0.0987*vdd*vdd-0.8179*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0033+1.0020*vdd-0.0003*vdd*vdd-0.0001*(vin-1.3) : -0.0009+1.0005*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0018-0.0012*vdd+0.0002*vdd*vdd-0.0001*(vin-1.3) : 0.0005-0.0003*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0245+1.0156*vdd-0.0025*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0169*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0206-0.0131*vdd+0.0021*vdd*vdd+0.0000*(vin-1.3) : 0.0391-0.0249*vdd+0.0039*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4480+2.9587*vdd-0.2500*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -4.4373+2.9519*vdd-0.2489*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3000-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3000-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd+0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.8526+1.2727*vdd-0.2642*vdd*vdd-0.0001*(vin-1.3) : -0.7556+1.2220*vdd-0.2624*vdd*vdd-0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.8524+1.2725*vdd-0.2641*vdd*vdd+0.0000*(vin-1.3) : -0.7555+1.2218*vdd-0.2623*vdd*vdd-0.0004*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.3360+1.3167*vdd-0.2224*vdd*vdd+0.7356*(vin-1.3) : 0.3650+1.3057*vdd-0.2251*vdd*vdd+0.7358*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.3360+1.3167*vdd-0.2224*vdd*vdd+0.7356*(vin-1.3) : 0.3650+1.3057*vdd-0.2251*vdd*vdd+0.7358*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.3356+1.3170*vdd-0.2225*vdd*vdd+0.7356*(vin-1.3) : 0.3651+1.3056*vdd-0.2250*vdd*vdd+0.7358*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.3356+1.3170*vdd-0.2225*vdd*vdd+0.7356*(vin-1.3) : 0.3651+1.3056*vdd-0.2250*vdd*vdd+0.7358*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.2033+1.1339*vdd-0.0245*vdd*vdd+0.0000*(vin-1.3) : -0.1211+1.0805*vdd-0.0152*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.5298+1.0853*vdd-0.2293*vdd*vdd+0.0000*(vin-1.3) : -0.9532+1.3637*vdd-0.2799*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2968+0.0018*vdd-0.0003*vdd*vdd+1.0002*(vin-1.3) : 1.2701+0.0188*vdd-0.0029*vdd*vdd+1.0007*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3000-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3002-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3000-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3004-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3000-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? 0.4020+1.2714*vdd-0.2130*vdd*vdd+0.7355*(vin-1.3) : 0.3654+1.3022*vdd-0.2224*vdd*vdd+0.7358*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? 0.4018+1.2715*vdd-0.2131*vdd*vdd+0.7355*(vin-1.3) : 0.3651+1.3024*vdd-0.2224*vdd*vdd+0.7358*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 1.5010-0.2392*vdd+0.0043*vdd*vdd-0.0064*(vin-1.3) : 0.8282+0.1905*vdd-0.0705*vdd*vdd-0.0056*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4571-0.1175*vdd+0.0211*vdd*vdd+1.0175*(vin-1.3) : 8.6919-4.0670*vdd+0.6770*vdd*vdd+0.9772*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 1.5064-0.2427*vdd+0.0048*vdd*vdd-0.0064*(vin-1.3) : 8.6919-4.0670*vdd+0.6770*vdd*vdd+0.9772*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 7.8827-3.5259*vdd+0.5825*vdd*vdd+0.9811*(vin-1.3) : 8.6917-4.0669*vdd+0.6770*vdd*vdd+0.9772*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -0.9386+1.3302*vdd-0.2754*vdd*vdd-0.0001*(vin-1.3) : -0.8350+1.2755*vdd-0.2730*vdd*vdd-0.0005*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.1039+2.9967*vdd-0.6189*vdd*vdd-0.0003*(vin-1.3) : -2.0064+2.9626*vdd-0.6278*vdd*vdd-0.0011*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.4612+1.2323*vdd-0.2064*vdd*vdd+0.7348*(vin-1.3) : 0.3809+1.2920*vdd-0.2207*vdd*vdd+0.7356*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? 0.4673+1.2283*vdd-0.2058*vdd*vdd+0.7346*(vin-1.3) : 0.3826+1.2909*vdd-0.2205*vdd*vdd+0.7355*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.9773+0.2370*vdd-0.0423*vdd*vdd+0.9648*(vin-1.3) : 0.9196+0.2891*vdd-0.0529*vdd*vdd+0.9574*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.9773+0.2370*vdd-0.0423*vdd*vdd+0.9648*(vin-1.3) : 0.9196+0.2891*vdd-0.0529*vdd*vdd+0.9574*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0677+1.0431*vdd-0.0068*vdd*vdd+0.0000*(vin-1.3) : -0.1045+1.0665*vdd-0.0106*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0207-0.0132*vdd+0.0021*vdd*vdd+0.0000*(vin-1.3) : -0.0266+1.0170*vdd-0.0027*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3000-0.0000*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.9773+0.2370*vdd-0.0423*vdd*vdd+0.9648*(vin-1.3) : 0.9196+0.2891*vdd-0.0529*vdd*vdd+0.9574*(vin-1.3)}
.nodeset v(xdut.xservo.xctf.1)={range_hi ? -0.0177+1.0113*vdd-0.0018*vdd*vdd+0.0000*(vin-1.3) : -0.0273+1.0174*vdd-0.0028*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.lim)={range_hi ? 6.0334-1.7502*vdd+0.2383*vdd*vdd+0.0000*(vin-1.3) : 5.4846-1.1966*vdd+0.0922*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.okb)={range_hi ? 0.6536-0.3637*vdd+0.0539*vdd*vdd+0.0000*(vin-1.3) : 0.3579-0.1875*vdd+0.0271*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.s1)={range_hi ? 3.4771-0.7909*vdd+0.0894*vdd*vdd+0.0000*(vin-1.3) : 3.1922-0.4892*vdd+0.0062*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.s2)={range_hi ? 0.9211+0.1683*vdd-0.0594*vdd*vdd+0.0000*(vin-1.3) : 0.8999+0.2181*vdd-0.0798*vdd*vdd-0.0000*(vin-1.3)}

* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.6044+2.3788*vdd-0.2074*vdd*vdd-0.8177*(vin-1.3) : -1.9947+0.6603*vdd+0.0963*vdd*vdd-0.8177*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.7315+2.4737*vdd-0.2245*vdd*vdd-0.8318*(vin-1.3) : -2.1181+0.7597*vdd+0.0776*vdd*vdd-0.8343*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.6922+2.4488*vdd-0.2205*vdd*vdd-0.8349*(vin-1.3) : -2.0371+0.7087*vdd+0.0856*vdd*vdd-0.8410*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.7850-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3) : 1.7850-0.4218*vdd+0.0358*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.9684-0.2967*vdd-0.0339*vdd*vdd+0.0000*(vin-1.3) : 2.9684-0.2967*vdd-0.0339*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? 0.0448+0.6747*vdd-0.1536*vdd*vdd+0.0034*(vin-1.3) : 0.0138+0.6946*vdd-0.1569*vdd*vdd+0.0059*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4477-0.1116*vdd+0.0202*vdd*vdd+1.0171*(vin-1.3) : 1.4399-0.1153*vdd+0.0220*vdd*vdd+1.0202*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.3992-0.0809*vdd+0.0153*vdd*vdd+1.0210*(vin-1.3) : 1.3401-0.0524*vdd+0.0121*vdd*vdd+1.0285*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -5.1688+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3) : -5.1688+4.3846*vdd-0.5690*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.8325-0.4568*vdd+0.0421*vdd*vdd+0.0000*(vin-1.3) : 1.8325-0.4568*vdd+0.0421*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.8275+1.0545*vdd-0.2636*vdd*vdd+0.0000*(vin-1.3) : 0.8275+1.0545*vdd-0.2636*vdd*vdd+0.0000*(vin-1.3)}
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

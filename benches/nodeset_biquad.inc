* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0005+1.0003*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -4.0620+2.0201*vdd-0.1448*vdd*vdd-0.8029*(vin-1.3) : -1.7189+0.4779*vdd+0.1283*vdd*vdd-0.8028*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.1871+2.1140*vdd-0.1618*vdd*vdd-0.8171*(vin-1.3) : -1.7817+0.5460*vdd+0.1136*vdd*vdd-0.8168*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.1546+2.0937*vdd-0.1586*vdd*vdd-0.8208*(vin-1.3) : -1.7023+0.4965*vdd+0.1212*vdd*vdd-0.8247*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.5245-0.2534*vdd+0.0068*vdd*vdd+0.0000*(vin-1.3) : 1.5245-0.2535*vdd+0.0068*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.4630+0.0272*vdd-0.0889*vdd*vdd+0.0000*(vin-1.3) : 2.4630+0.0272*vdd-0.0889*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? -0.0642+0.7460*vdd-0.1661*vdd*vdd+0.0031*(vin-1.3) : -0.0854+0.7595*vdd-0.1683*vdd*vdd+0.0048*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4440-0.1098*vdd+0.0200*vdd*vdd+1.0184*(vin-1.3) : 1.3576-0.0724*vdd+0.0164*vdd*vdd+1.0178*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4041-0.0848*vdd+0.0161*vdd*vdd+1.0232*(vin-1.3) : 1.2600-0.0115*vdd+0.0070*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -1.6188+2.0708*vdd-0.1816*vdd*vdd+0.0000*(vin-1.3) : -1.6188+2.0708*vdd-0.1816*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.5683-0.2860*vdd+0.0127*vdd*vdd+0.0000*(vin-1.3) : 1.5683-0.2860*vdd+0.0127*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.5392+1.2428*vdd-0.2964*vdd*vdd+0.0000*(vin-1.3) : 0.5392+1.2428*vdd-0.2964*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -2.9942+2.1207*vdd-0.1582*vdd*vdd+0.0000*(vin-1.3) : -2.9942+2.1207*vdd-0.1582*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -3.9918+1.6103*vdd-0.0069*vdd*vdd+0.0000*(vin-1.3) : -3.9918+1.6103*vdd-0.0069*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0003+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.4120-1.5521*vdd+0.2696*vdd*vdd+0.0000*(vin-1.3) : 2.4120-1.5521*vdd+0.2696*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup1)={range_hi ? 0.0955+0.9498*vdd+0.0041*vdd*vdd+0.0000*(vin-1.3) : 0.0955+0.9498*vdd+0.0041*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup2)={range_hi ? 0.1930+0.8987*vdd+0.0082*vdd*vdd+0.0000*(vin-1.3) : 0.1930+0.8987*vdd+0.0082*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup3)={range_hi ? 0.2925+0.8465*vdd+0.0123*vdd*vdd+0.0000*(vin-1.3) : 0.2925+0.8465*vdd+0.0123*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup4)={range_hi ? 0.3944+0.7932*vdd+0.0165*vdd*vdd+0.0000*(vin-1.3) : 0.3944+0.7932*vdd+0.0165*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup5)={range_hi ? 0.4989+0.7386*vdd+0.0208*vdd*vdd+0.0000*(vin-1.3) : 0.4989+0.7386*vdd+0.0208*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup6)={range_hi ? 0.6062+0.6826*vdd+0.0251*vdd*vdd+0.0000*(vin-1.3) : 0.6062+0.6826*vdd+0.0251*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup7)={range_hi ? 0.7167+0.6251*vdd+0.0295*vdd*vdd+0.0000*(vin-1.3) : 0.7167+0.6251*vdd+0.0295*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup8)={range_hi ? 0.8308+0.5658*vdd+0.0340*vdd*vdd+0.0000*(vin-1.3) : 0.8308+0.5658*vdd+0.0340*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup9)={range_hi ? 0.9488+0.5044*vdd+0.0386*vdd*vdd+0.0000*(vin-1.3) : 0.9488+0.5044*vdd+0.0386*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup10)={range_hi ? 1.0715+0.4408*vdd+0.0434*vdd*vdd+0.0000*(vin-1.3) : 1.0715+0.4408*vdd+0.0434*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup11)={range_hi ? 1.1995+0.3745*vdd+0.0482*vdd*vdd+0.0000*(vin-1.3) : 1.1995+0.3745*vdd+0.0482*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup12)={range_hi ? 1.3337+0.3051*vdd+0.0533*vdd*vdd+0.0000*(vin-1.3) : 1.3337+0.3051*vdd+0.0533*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup13)={range_hi ? 1.4753+0.2320*vdd+0.0585*vdd*vdd+0.0000*(vin-1.3) : 1.4753+0.2320*vdd+0.0585*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup14)={range_hi ? 1.6261+0.1543*vdd+0.0640*vdd*vdd+0.0000*(vin-1.3) : 1.6261+0.1543*vdd+0.0640*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup15)={range_hi ? 1.7883+0.0708*vdd+0.0698*vdd*vdd+0.0000*(vin-1.3) : 1.7883+0.0708*vdd+0.0698*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup16)={range_hi ? 1.9656-0.0202*vdd+0.0760*vdd*vdd+0.0000*(vin-1.3) : 1.9656-0.0202*vdd+0.0760*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup17)={range_hi ? 2.1638-0.1218*vdd+0.0827*vdd*vdd+0.0000*(vin-1.3) : 2.1638-0.1218*vdd+0.0827*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup18)={range_hi ? 2.3943-0.2393*vdd+0.0901*vdd*vdd+0.0000*(vin-1.3) : 2.3943-0.2393*vdd+0.0901*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup19)={range_hi ? 2.6838-0.3857*vdd+0.0986*vdd*vdd+0.0000*(vin-1.3) : 2.6838-0.3857*vdd+0.0986*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.2613-1.4551*vdd+0.2527*vdd*vdd+0.0000*(vin-1.3) : 2.2613-1.4551*vdd+0.2527*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 2.1105-1.3580*vdd+0.2359*vdd*vdd+0.0000*(vin-1.3) : 2.1105-1.3580*vdd+0.2359*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 1.9598-1.2610*vdd+0.2190*vdd*vdd+0.0000*(vin-1.3) : 1.9598-1.2610*vdd+0.2190*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 1.8090-1.1640*vdd+0.2022*vdd*vdd+0.0000*(vin-1.3) : 1.8090-1.1640*vdd+0.2022*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.6583-1.0670*vdd+0.1853*vdd*vdd+0.0000*(vin-1.3) : 1.6583-1.0670*vdd+0.1853*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.5075-0.9700*vdd+0.1685*vdd*vdd+0.0000*(vin-1.3) : 1.5075-0.9700*vdd+0.1685*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.3568-0.8730*vdd+0.1516*vdd*vdd+0.0000*(vin-1.3) : 1.3568-0.8730*vdd+0.1516*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.2060-0.7760*vdd+0.1348*vdd*vdd+0.0000*(vin-1.3) : 1.2060-0.7760*vdd+0.1348*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 1.0553-0.6790*vdd+0.1179*vdd*vdd+0.0000*(vin-1.3) : 1.0553-0.6790*vdd+0.1179*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.9045-0.5820*vdd+0.1011*vdd*vdd+0.0000*(vin-1.3) : 0.9045-0.5820*vdd+0.1011*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.7538-0.4850*vdd+0.0842*vdd*vdd+0.0000*(vin-1.3) : 0.7538-0.4850*vdd+0.0842*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.6030-0.3880*vdd+0.0674*vdd*vdd+0.0000*(vin-1.3) : 0.6030-0.3880*vdd+0.0674*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4523-0.2910*vdd+0.0505*vdd*vdd+0.0000*(vin-1.3) : 0.4523-0.2910*vdd+0.0505*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.3015-0.1940*vdd+0.0337*vdd*vdd+0.0000*(vin-1.3) : 0.3015-0.1940*vdd+0.0337*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1508-0.0970*vdd+0.0168*vdd*vdd+0.0000*(vin-1.3) : 0.1508-0.0970*vdd+0.0168*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.3942+0.8613*vdd-0.1254*vdd*vdd+0.0000*(vin-1.3) : -1.3942+0.8613*vdd-0.1254*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.8399+0.5181*vdd-0.0751*vdd*vdd+0.0000*(vin-1.3) : -0.8399+0.5181*vdd-0.0751*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.3841+0.2366*vdd-0.0341*vdd*vdd+0.0000*(vin-1.3) : -0.3841+0.2366*vdd-0.0341*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -2.0910+1.2937*vdd-0.1894*vdd*vdd+0.0000*(vin-1.3) : -2.0910+1.2937*vdd-0.1894*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0143-0.0093*vdd+0.0015*vdd*vdd+0.0000*(vin-1.3) : 0.0143-0.0093*vdd+0.0015*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved1)={range_hi ? -0.5069+1.3309*vdd-0.0585*vdd*vdd+0.0000*(vin-1.3) : -0.5069+1.3309*vdd-0.0585*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved2)={range_hi ? -1.1148+1.7278*vdd-0.1287*vdd*vdd+0.0000*(vin-1.3) : -1.1148+1.7278*vdd-0.1287*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved3)={range_hi ? -1.9185+2.2523*vdd-0.2217*vdd*vdd+0.0000*(vin-1.3) : -1.9185+2.2523*vdd-0.2217*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 5.4951-2.7610*vdd+0.4393*vdd*vdd+0.0000*(vin-1.3) : 5.4951-2.7610*vdd+0.4393*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vp)={range_hi ? -5.2303+3.6047*vdd-0.4205*vdd*vdd+0.0000*(vin-1.3) : -5.2303+3.6047*vdd-0.4205*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.4233+0.4238*vdd-0.1146*vdd*vdd-0.1083*(vin-1.3) : 0.6491+0.2802*vdd-0.0899*vdd*vdd-0.1174*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.4202+0.4267*vdd-0.1151*vdd*vdd-0.1090*(vin-1.3) : 0.6501+0.2815*vdd-0.0904*vdd*vdd-0.1183*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.2695+0.3607*vdd+0.1393*vdd*vdd-0.1343*(vin-1.3) : -0.2841+0.3721*vdd+0.1372*vdd*vdd-0.1352*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.2600+0.3547*vdd+0.1402*vdd*vdd-0.1348*(vin-1.3) : -0.2622+0.3584*vdd+0.1393*vdd*vdd-0.1361*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? -0.1824+0.3031*vdd+0.1487*vdd*vdd-0.1316*(vin-1.3) : -0.1824+0.3031*vdd+0.1487*vdd*vdd-0.1316*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -3.8265+2.6839*vdd-0.2582*vdd*vdd+0.0010*(vin-1.3) : -1.4912+1.1468*vdd+0.0140*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -3.8266+2.6839*vdd-0.2582*vdd*vdd+0.0010*(vin-1.3) : -1.4912+1.1468*vdd+0.0140*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -3.8266+2.6839*vdd-0.2583*vdd*vdd+0.0010*(vin-1.3) : -1.4912+1.1468*vdd+0.0140*vdd*vdd+0.0005*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? -0.0641+0.7459*vdd-0.1661*vdd*vdd+0.0031*(vin-1.3) : -0.0848+0.7590*vdd-0.1683*vdd*vdd+0.0049*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? -0.0640+0.7458*vdd-0.1661*vdd*vdd+0.0031*(vin-1.3) : -0.0843+0.7587*vdd-0.1682*vdd*vdd+0.0049*(vin-1.3)}
.nodeset v(xdut.xbq.xc1_s)={range_hi ? -0.3562+0.4202*vdd+0.1114*vdd*vdd-0.1294*(vin-1.3) : -0.3504+0.4187*vdd+0.1114*vdd*vdd-0.1295*(vin-1.3)}
.nodeset v(xdut.xbq.xc2_s)={range_hi ? -0.3507+0.4168*vdd+0.1120*vdd*vdd-0.1300*(vin-1.3) : -0.3371+0.4103*vdd+0.1127*vdd*vdd-0.1307*(vin-1.3)}
.nodeset v(xdut.xbq.xcu_s)={range_hi ? -0.3284+0.4004*vdd+0.1149*vdd*vdd-0.1271*(vin-1.3) : -0.3284+0.4004*vdd+0.1149*vdd*vdd-0.1271*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_idle)={range_hi ? 1.4211-0.0950*vdd+0.0173*vdd*vdd+1.0146*(vin-1.3) : 1.3576-0.0724*vdd+0.0164*vdd*vdd+1.0178*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_kd)={range_hi ? 0.3823+0.4701*vdd-0.1179*vdd*vdd-0.0013*(vin-1.3) : 2.2633-1.4103*vdd+0.2240*vdd*vdd+0.0417*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_plate)={range_hi ? 1.4440-0.1098*vdd+0.0200*vdd*vdd+1.0184*(vin-1.3) : 1.3576-0.0724*vdd+0.0164*vdd*vdd+1.0178*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tail)={range_hi ? 2.4859+0.0391*vdd-0.0469*vdd*vdd+1.0162*(vin-1.3) : 20.3504-13.1283*vdd+2.1877*vdd*vdd+0.9710*(vin-1.3)}
.nodeset v(xdut.xbq.xk1_tsrc)={range_hi ? 2.5626-0.0117*vdd-0.0383*vdd*vdd+1.0134*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_idle)={range_hi ? 1.3813-0.0701*vdd+0.0134*vdd*vdd+1.0194*(vin-1.3) : 1.2600-0.0115*vdd+0.0070*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_kd)={range_hi ? 0.3823+0.4701*vdd-0.1179*vdd*vdd-0.0013*(vin-1.3) : 2.3597-1.4700*vdd+0.2331*vdd*vdd+0.0419*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_plate)={range_hi ? 1.4041-0.0848*vdd+0.0161*vdd*vdd+1.0232*(vin-1.3) : 1.2600-0.0115*vdd+0.0070*vdd*vdd+1.0282*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tail)={range_hi ? 2.4461+0.0640*vdd-0.0508*vdd*vdd+1.0210*(vin-1.3) : 20.1791-13.0248*vdd+2.1721*vdd*vdd+0.9813*(vin-1.3)}
.nodeset v(xdut.xbq.xk2_tsrc)={range_hi ? 2.5230+0.0131*vdd-0.0422*vdd*vdd+1.0182*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xn1_g)={range_hi ? 0.7628+0.2490*vdd-0.0699*vdd*vdd+0.2708*(vin-1.3) : 0.1503+0.6382*vdd-0.1360*vdd*vdd+0.2874*(vin-1.3)}
.nodeset v(xdut.xbq.xn2_g)={range_hi ? 0.7710+0.2419*vdd-0.0685*vdd*vdd+0.2725*(vin-1.3) : 0.1473+0.6355*vdd-0.1349*vdd*vdd+0.2895*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_g)={range_hi ? 0.2759-0.0069*vdd+0.1916*vdd*vdd-0.4914*(vin-1.3) : 0.3142-0.0229*vdd+0.1930*vdd*vdd-0.4914*(vin-1.3)}
.nodeset v(xdut.xbq.xp1_s6)={range_hi ? -0.0565+0.7419*vdd-0.1649*vdd*vdd-0.0016*(vin-1.3) : -0.0563+0.7417*vdd-0.1649*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_g)={range_hi ? 0.2955-0.0192*vdd+0.1935*vdd*vdd-0.4936*(vin-1.3) : 0.3622-0.0528*vdd+0.1976*vdd*vdd-0.4961*(vin-1.3)}
.nodeset v(xdut.xbq.xp2_s6)={range_hi ? -0.0565+0.7418*vdd-0.1649*vdd*vdd-0.0016*(vin-1.3) : -0.0562+0.7416*vdd-0.1649*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_g)={range_hi ? 0.3509-0.0633*vdd+0.2018*vdd*vdd-0.4829*(vin-1.3) : 0.3509-0.0633*vdd+0.2018*vdd*vdd-0.4829*(vin-1.3)}
.nodeset v(xdut.xbq.xpu_s6)={range_hi ? -0.0565+0.7418*vdd-0.1649*vdd*vdd-0.0015*(vin-1.3) : -0.0565+0.7418*vdd-0.1649*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.xs1_c)={range_hi ? -2.0961+1.5589*vdd-0.0812*vdd*vdd-0.4086*(vin-1.3) : -0.8936+0.7749*vdd+0.0564*vdd*vdd-0.4085*(vin-1.3)}
.nodeset v(xdut.xbq.xs2_c)={range_hi ? -2.0784+1.5477*vdd-0.0795*vdd*vdd-0.4100*(vin-1.3) : -0.8530+0.7496*vdd+0.0604*vdd*vdd-0.4121*(vin-1.3)}
.nodeset v(xdut.xbq.xsu_c)={range_hi ? -2.0336+1.5119*vdd-0.0728*vdd*vdd-0.4014*(vin-1.3) : -0.8621+0.7408*vdd+0.0638*vdd*vdd-0.4015*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.5245-0.2534*vdd+0.0068*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.5489-0.2783*vdd+0.0123*vdd*vdd+0.0000*(vin-1.3) : 1.5489-0.2783*vdd+0.0123*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? -0.0502+0.7427*vdd-0.1661*vdd*vdd+0.0000*(vin-1.3) : -0.0502+0.7427*vdd-0.1661*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -1.8155+1.3616*vdd-0.0235*vdd*vdd+0.0000*(vin-1.3) : -1.8155+1.3616*vdd-0.0235*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -2.2360+1.6822*vdd-0.1068*vdd*vdd+0.0000*(vin-1.3) : -2.2360+1.6822*vdd-0.1068*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.3311+0.1049*vdd-0.1005*vdd*vdd+0.0000*(vin-1.3) : 2.3311+0.1049*vdd-0.1005*vdd*vdd+0.0000*(vin-1.3)}

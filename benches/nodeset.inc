* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5122*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.0841+2.0971*vdd-0.1589*vdd*vdd-0.8001*(vin-1.3) : -1.9453+0.6986*vdd+0.0878*vdd*vdd-0.8063*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.0129+2.0520*vdd-0.1518*vdd*vdd-0.8060*(vin-1.3) : -1.7901+0.6008*vdd+0.1032*vdd*vdd-0.8201*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -3.9015+1.9584*vdd-0.1336*vdd*vdd-0.7773*(vin-1.3) : -1.6723+0.4883*vdd+0.1265*vdd*vdd-0.7776*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3) : 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.3839+0.4053*vdd+0.1465*vdd*vdd+0.0000*(vin-1.3) : 0.0382+0.1270*vdd+0.1966*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? 0.0383+0.1270*vdd+0.1966*vdd*vdd+0.0000*(vin-1.3) : 0.6236-0.2605*vdd+0.2672*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? -0.1509+0.8021*vdd-0.1758*vdd*vdd+0.0053*(vin-1.3) : -0.2342+0.8558*vdd-0.1845*vdd*vdd+0.0126*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.5011-0.1583*vdd+0.0296*vdd*vdd+1.0296*(vin-1.3) : 1.5578-0.2142*vdd+0.0414*vdd*vdd+1.0371*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4103-0.1009*vdd+0.0205*vdd*vdd+1.0375*(vin-1.3) : 1.3600-0.0896*vdd+0.0217*vdd*vdd+1.0553*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.3605-0.8719*vdd+0.1966*vdd*vdd+1.0012*(vin-1.3) : 1.4832-0.9547*vdd+0.2124*vdd*vdd+1.0006*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3) : -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3) : 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.3955+1.3364*vdd-0.3128*vdd*vdd+0.0000*(vin-1.3) : 0.3955+1.3364*vdd-0.3128*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vok)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -2.7680+1.9851*vdd-0.1348*vdd*vdd+0.0000*(vin-1.3) : -2.7680+1.9851*vdd-0.1348*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3) : -3.6475+1.3897*vdd+0.0305*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0004+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0004+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.2719-1.4600*vdd+0.2538*vdd*vdd+0.0000*(vin-1.3) : 2.2719-1.4600*vdd+0.2538*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup1)={range_hi ? 0.0893+0.9539*vdd+0.0034*vdd*vdd+0.0000*(vin-1.3) : 0.0893+0.9539*vdd+0.0034*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup2)={range_hi ? 0.1804+0.9069*vdd+0.0067*vdd*vdd+0.0000*(vin-1.3) : 0.1804+0.9069*vdd+0.0067*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup3)={range_hi ? 0.2734+0.8591*vdd+0.0101*vdd*vdd+0.0000*(vin-1.3) : 0.2734+0.8591*vdd+0.0101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup4)={range_hi ? 0.3685+0.8103*vdd+0.0135*vdd*vdd+0.0000*(vin-1.3) : 0.3685+0.8103*vdd+0.0135*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup5)={range_hi ? 0.4659+0.7603*vdd+0.0170*vdd*vdd+0.0000*(vin-1.3) : 0.4659+0.7603*vdd+0.0170*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup6)={range_hi ? 0.5660+0.7091*vdd+0.0205*vdd*vdd-0.0000*(vin-1.3) : 0.5660+0.7091*vdd+0.0205*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup7)={range_hi ? 0.6689+0.6566*vdd+0.0240*vdd*vdd+0.0000*(vin-1.3) : 0.6689+0.6566*vdd+0.0240*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup8)={range_hi ? 0.7750+0.6024*vdd+0.0276*vdd*vdd+0.0000*(vin-1.3) : 0.7750+0.6024*vdd+0.0276*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup9)={range_hi ? 0.8849+0.5465*vdd+0.0313*vdd*vdd+0.0000*(vin-1.3) : 0.8849+0.5465*vdd+0.0313*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup10)={range_hi ? 0.9989+0.4886*vdd+0.0351*vdd*vdd+0.0000*(vin-1.3) : 0.9989+0.4886*vdd+0.0351*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup11)={range_hi ? 1.1179+0.4283*vdd+0.0389*vdd*vdd+0.0000*(vin-1.3) : 1.1179+0.4283*vdd+0.0389*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup12)={range_hi ? 1.2425+0.3652*vdd+0.0428*vdd*vdd+0.0000*(vin-1.3) : 1.2425+0.3652*vdd+0.0428*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup13)={range_hi ? 1.3739+0.2988*vdd+0.0469*vdd*vdd+0.0000*(vin-1.3) : 1.3739+0.2988*vdd+0.0469*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup14)={range_hi ? 1.5137+0.2283*vdd+0.0512*vdd*vdd+0.0000*(vin-1.3) : 1.5137+0.2283*vdd+0.0512*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup15)={range_hi ? 1.6640+0.1526*vdd+0.0556*vdd*vdd+0.0000*(vin-1.3) : 1.6640+0.1526*vdd+0.0556*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup16)={range_hi ? 1.8281+0.0703*vdd+0.0603*vdd*vdd+0.0000*(vin-1.3) : 1.8281+0.0703*vdd+0.0603*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup17)={range_hi ? 2.0114-0.0214*vdd+0.0653*vdd*vdd+0.0000*(vin-1.3) : 2.0114-0.0214*vdd+0.0653*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup18)={range_hi ? 2.2241-0.1273*vdd+0.0707*vdd*vdd+0.0000*(vin-1.3) : 2.2241-0.1273*vdd+0.0707*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup19)={range_hi ? 2.4906-0.2587*vdd+0.0765*vdd*vdd+0.0000*(vin-1.3) : 2.4906-0.2587*vdd+0.0765*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r1)={range_hi ? 2.1299-1.3687*vdd+0.2379*vdd*vdd-0.0000*(vin-1.3) : 2.1299-1.3687*vdd+0.2379*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 1.9879-1.2775*vdd+0.2220*vdd*vdd+0.0000*(vin-1.3) : 1.9879-1.2775*vdd+0.2220*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 1.8459-1.1862*vdd+0.2062*vdd*vdd+0.0000*(vin-1.3) : 1.8459-1.1862*vdd+0.2062*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 1.7039-1.0950*vdd+0.1903*vdd*vdd+0.0000*(vin-1.3) : 1.7039-1.0950*vdd+0.1903*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3) : 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3) : 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3) : 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3) : 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 0.9939-0.6387*vdd+0.1110*vdd*vdd+0.0000*(vin-1.3) : 0.9939-0.6387*vdd+0.1110*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.8519-0.5475*vdd+0.0952*vdd*vdd+0.0000*(vin-1.3) : 0.8519-0.5475*vdd+0.0952*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.7100-0.4562*vdd+0.0793*vdd*vdd+0.0000*(vin-1.3) : 0.7100-0.4562*vdd+0.0793*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3) : 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3) : 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3) : 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3) : 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3) : -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.9070+0.5597*vdd-0.0810*vdd*vdd+0.0000*(vin-1.3) : -0.9070+0.5597*vdd-0.0810*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3) : -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -2.3757+1.4709*vdd-0.2157*vdd*vdd+0.0000*(vin-1.3) : -2.3757+1.4709*vdd-0.2157*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0125-0.0081*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3) : 0.0125-0.0081*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved1)={range_hi ? -0.4747+1.3096*vdd-0.0548*vdd*vdd+0.0000*(vin-1.3) : -0.4747+1.3096*vdd-0.0548*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved2)={range_hi ? -1.0443+1.6811*vdd-0.1206*vdd*vdd+0.0000*(vin-1.3) : -1.0443+1.6811*vdd-0.1206*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved3)={range_hi ? -1.7978+2.1725*vdd-0.2078*vdd*vdd+0.0000*(vin-1.3) : -1.7978+2.1725*vdd-0.2078*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 5.1464-2.5337*vdd+0.4002*vdd*vdd+0.0000*(vin-1.3) : 5.1464-2.5337*vdd+0.4002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vp)={range_hi ? -4.8831+3.3751*vdd-0.3804*vdd*vdd+0.0000*(vin-1.3) : -4.8831+3.3751*vdd-0.3804*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.3442+0.4767*vdd-0.1241*vdd*vdd-0.1106*(vin-1.3) : 0.5509+0.3452*vdd-0.1014*vdd*vdd-0.1200*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.3404+0.4804*vdd-0.1249*vdd*vdd-0.1117*(vin-1.3) : 0.5444+0.3521*vdd-0.1030*vdd*vdd-0.1218*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.2855+0.3750*vdd+0.1375*vdd*vdd-0.1356*(vin-1.3) : -0.3460+0.4165*vdd+0.1304*vdd*vdd-0.1352*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.2605+0.3591*vdd+0.1400*vdd*vdd-0.1368*(vin-1.3) : -0.2946+0.3840*vdd+0.1356*vdd*vdd-0.1377*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3) : -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -3.5730+2.5383*vdd-0.2331*vdd*vdd+0.0029*(vin-1.3) : -1.3896+1.0968*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -3.5733+2.5385*vdd-0.2332*vdd*vdd+0.0030*(vin-1.3) : -1.3899+1.0969*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -3.5732+2.5386*vdd-0.2332*vdd*vdd+0.0028*(vin-1.3) : -1.3898+1.0969*vdd+0.0226*vdd*vdd+0.0014*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? -0.1498+0.8013*vdd-0.1756*vdd*vdd+0.0053*(vin-1.3) : -0.2307+0.8535*vdd-0.1842*vdd*vdd+0.0127*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? -0.1488+0.8006*vdd-0.1755*vdd*vdd+0.0054*(vin-1.3) : -0.2236+0.8487*vdd-0.1834*vdd*vdd+0.0128*(vin-1.3)}
.nodeset v(xdut.xbq.xc1.s)={range_hi ? -0.3667+0.4284*vdd+0.1099*vdd*vdd-0.1304*(vin-1.3) : -0.3817+0.4404*vdd+0.1077*vdd*vdd-0.1312*(vin-1.3)}
.nodeset v(xdut.xbq.xc2.s)={range_hi ? -0.3539+0.4203*vdd+0.1112*vdd*vdd-0.1314*(vin-1.3) : -0.3543+0.4231*vdd+0.1104*vdd*vdd-0.1335*(vin-1.3)}
.nodeset v(xdut.xbq.xcu.s)={range_hi ? -0.3266+0.3992*vdd+0.1151*vdd*vdd-0.1268*(vin-1.3) : -0.3266+0.3992*vdd+0.1151*vdd*vdd-0.1268*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.idle)={range_hi ? 1.4778-0.1432*vdd+0.0268*vdd*vdd+1.0259*(vin-1.3) : 1.5578-0.2142*vdd+0.0414*vdd*vdd+1.0371*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.kd)={range_hi ? 0.3080+0.5184*vdd-0.1263*vdd*vdd-0.0014*(vin-1.3) : 2.0196-1.2604*vdd+0.2011*vdd*vdd+0.0404*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.tail)={range_hi ? 2.4314+0.0643*vdd-0.0503*vdd*vdd+1.0274*(vin-1.3) : 20.7035-13.3588*vdd+2.2255*vdd*vdd+0.9892*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.tsrc)={range_hi ? 2.5011+0.0182*vdd-0.0425*vdd*vdd+1.0248*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.xcf.1)={range_hi ? 1.5011-0.1583*vdd+0.0296*vdd*vdd+1.0296*(vin-1.3) : 1.5578-0.2142*vdd+0.0414*vdd*vdd+1.0371*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.xcs.1)={range_hi ? 1.4778-0.1432*vdd+0.0268*vdd*vdd+1.0259*(vin-1.3) : 1.5578-0.2142*vdd+0.0414*vdd*vdd+1.0371*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.idle)={range_hi ? 1.3873-0.0860*vdd+0.0178*vdd*vdd+1.0337*(vin-1.3) : 1.3600-0.0896*vdd+0.0217*vdd*vdd+1.0553*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.kd)={range_hi ? 0.3081+0.5183*vdd-0.1263*vdd*vdd-0.0014*(vin-1.3) : 1.9929-1.2434*vdd+0.1984*vdd*vdd+0.0435*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.tail)={range_hi ? 2.3408+0.1216*vdd-0.0593*vdd*vdd+1.0352*(vin-1.3) : 20.6635-13.3259*vdd+2.2191*vdd*vdd+1.0065*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.tsrc)={range_hi ? 2.4110+0.0751*vdd-0.0515*vdd*vdd+1.0326*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.xcf.1)={range_hi ? 1.4103-0.1009*vdd+0.0205*vdd*vdd+1.0375*(vin-1.3) : 1.3600-0.0896*vdd+0.0217*vdd*vdd+1.0553*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.xcs.1)={range_hi ? 1.3873-0.0860*vdd+0.0178*vdd*vdd+1.0337*(vin-1.3) : 1.3600-0.0896*vdd+0.0217*vdd*vdd+1.0553*(vin-1.3)}
.nodeset v(xdut.xbq.xn1.g)={range_hi ? 0.1849+0.6089*vdd-0.1338*vdd*vdd+0.2112*(vin-1.3) : -0.2391+0.8781*vdd-0.1797*vdd*vdd+0.2264*(vin-1.3)}
.nodeset v(xdut.xbq.xn1.xcc.1)={range_hi ? 0.1849+0.6089*vdd-0.1338*vdd*vdd+0.2112*(vin-1.3) : -0.2391+0.8781*vdd-0.1797*vdd*vdd+0.2264*(vin-1.3)}
.nodeset v(xdut.xbq.xn2.g)={range_hi ? 0.1922+0.6018*vdd-0.1323*vdd*vdd+0.2134*(vin-1.3) : -0.2275+0.8656*vdd-0.1770*vdd*vdd+0.2297*(vin-1.3)}
.nodeset v(xdut.xbq.xn2.xcc.1)={range_hi ? 0.1922+0.6018*vdd-0.1323*vdd*vdd+0.2134*(vin-1.3) : -0.2275+0.8656*vdd-0.1770*vdd*vdd+0.2297*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.g)={range_hi ? 0.2130+0.0473*vdd+0.1826*vdd*vdd-0.4859*(vin-1.3) : 0.1818+0.0764*vdd+0.1766*vdd*vdd-0.4892*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.s6)={range_hi ? -0.1069+0.7748*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1069+0.7748*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.xcc.1)={range_hi ? 0.2130+0.0473*vdd+0.1826*vdd*vdd-0.4859*(vin-1.3) : 0.1818+0.0764*vdd+0.1766*vdd*vdd-0.4892*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.g)={range_hi ? 0.2563+0.0199*vdd+0.1869*vdd*vdd-0.4896*(vin-1.3) : 0.2760+0.0171*vdd+0.1859*vdd*vdd-0.4975*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.s6)={range_hi ? -0.1068+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1066+0.7746*vdd-0.1707*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.xcc.1)={range_hi ? 0.2563+0.0199*vdd+0.1869*vdd*vdd-0.4896*(vin-1.3) : 0.2760+0.0171*vdd+0.1859*vdd*vdd-0.4975*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.g)={range_hi ? 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3) : 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.s6)={range_hi ? -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.xcc.1)={range_hi ? 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3) : 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3)}
.nodeset v(xdut.xbq.xs1.c)={range_hi ? -2.0454+1.5510*vdd-0.0799*vdd*vdd-0.4000*(vin-1.3) : -0.9761+0.8518*vdd+0.0434*vdd*vdd-0.4032*(vin-1.3)}
.nodeset v(xdut.xbq.xs1.xcc.1)={range_hi ? -4.0841+2.0971*vdd-0.1589*vdd*vdd-0.8001*(vin-1.3) : -1.9453+0.6986*vdd+0.0878*vdd*vdd-0.8063*(vin-1.3)}
.nodeset v(xdut.xbq.xs2.c)={range_hi ? -2.0078+1.5272*vdd-0.0761*vdd*vdd-0.4025*(vin-1.3) : -0.8973+0.8021*vdd+0.0513*vdd*vdd-0.4097*(vin-1.3)}
.nodeset v(xdut.xbq.xs2.xcc.1)={range_hi ? -4.0129+2.0520*vdd-0.1518*vdd*vdd-0.8060*(vin-1.3) : -1.7901+0.6008*vdd+0.1032*vdd*vdd-0.8201*(vin-1.3)}
.nodeset v(xdut.xbq.xsu.c)={range_hi ? -1.9566+1.4830*vdd-0.0675*vdd*vdd-0.3888*(vin-1.3) : -0.8595+0.7586*vdd+0.0610*vdd*vdd-0.3892*(vin-1.3)}
.nodeset v(xdut.xbq.xsu.xcc.1)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5122*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.4744-0.2229*vdd+0.0029*vdd*vdd+0.0000*(vin-1.3) : 1.4744-0.2229*vdd+0.0029*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? -0.1060+0.7790*vdd-0.1724*vdd*vdd+0.0000*(vin-1.3) : -0.1060+0.7790*vdd-0.1724*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3) : -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3) : -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3) : 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? -0.1567+0.2890*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3) : -0.1523+0.2864*vdd+0.1521*vdd*vdd-0.1320*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -3.5733+2.5386*vdd-0.2332*vdd*vdd+0.0028*(vin-1.3) : -1.3899+1.0970*vdd+0.0226*vdd*vdd+0.0014*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3375-0.0245*vdd+0.0042*vdd*vdd+1.0019*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3259+0.3988*vdd+0.1152*vdd*vdd-0.1268*(vin-1.3) : -0.3203+0.3954*vdd+0.1157*vdd*vdd-0.1267*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.3465-0.8587*vdd+0.1939*vdd*vdd+0.9953*(vin-1.3) : 1.4832-0.9547*vdd+0.2124*vdd*vdd+1.0006*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.3143+0.5161*vdd-0.1261*vdd*vdd-0.0020*(vin-1.3) : 3.6153-2.2994*vdd+0.3670*vdd*vdd+0.0369*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.2965-0.6506*vdd+0.1168*vdd*vdd+0.9979*(vin-1.3) : 28.6651-18.2916*vdd+2.9417*vdd*vdd+0.5566*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.4403-0.7266*vdd+0.1281*vdd*vdd+0.8819*(vin-1.3) : -0.0029+1.0018*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.3605-0.8719*vdd+0.1966*vdd*vdd+1.0012*(vin-1.3) : 1.4832-0.9547*vdd+0.2124*vdd*vdd+1.0006*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.3465-0.8587*vdd+0.1939*vdd*vdd+0.9953*(vin-1.3) : 1.4832-0.9547*vdd+0.2124*vdd*vdd+1.0006*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.1735+0.6177*vdd-0.1355*vdd*vdd+0.2095*(vin-1.3) : -0.2535+0.8886*vdd-0.1816*vdd*vdd+0.2248*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.1735+0.6177*vdd-0.1355*vdd*vdd+0.2095*(vin-1.3) : -0.2535+0.8886*vdd-0.1816*vdd*vdd+0.2248*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3195-0.0345*vdd+0.1976*vdd*vdd-0.4725*(vin-1.3) : 0.3407-0.0475*vdd+0.1995*vdd*vdd-0.4722*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1068+0.7746*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3195-0.0345*vdd+0.1976*vdd*vdd-0.4725*(vin-1.3) : 0.3407-0.0475*vdd+0.1995*vdd*vdd-0.4722*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -1.9535+1.4815*vdd-0.0673*vdd*vdd-0.3885*(vin-1.3) : -0.8392+0.7465*vdd+0.0628*vdd*vdd-0.3887*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -3.9015+1.9584*vdd-0.1336*vdd*vdd-0.7773*(vin-1.3) : -1.6723+0.4883*vdd+0.1265*vdd*vdd-0.7776*(vin-1.3)}
.nodeset v(xdut.xservo.dhi)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dhi_b)={range_hi ? -0.0025+1.0015*vdd-0.0002*vdd*vdd-0.0001*(vin-1.3) : -0.0007+1.0004*vdd-0.0001*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.dlo)={range_hi ? 0.0014-0.0009*vdd+0.0001*vdd*vdd-0.0001*(vin-1.3) : 0.0004-0.0002*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_1)={range_hi ? -0.0288+1.0183*vdd-0.0029*vdd*vdd+0.0000*(vin-1.3) : -0.0316+1.0201*vdd-0.0032*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_2)={range_hi ? 0.0255-0.0163*vdd+0.0026*vdd*vdd+0.0000*(vin-1.3) : 0.0495-0.0315*vdd+0.0050*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_3)={range_hi ? -4.4511+2.9607*vdd-0.2503*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.edge_4)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -4.4379+2.9523*vdd-0.2490*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.frz_b)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_1)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.hold_2)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3004-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2999+0.0000*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.inh)={range_hi ? 1.3005-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2999+0.0000*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.late)={range_hi ? -0.0798+1.0508*vdd-0.0081*vdd*vdd+0.0000*(vin-1.3) : -0.1249+1.0795*vdd-0.0126*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.8968+1.3037*vdd-0.2704*vdd*vdd-0.0001*(vin-1.3) : -0.6726+1.1727*vdd-0.2559*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.8966+1.3035*vdd-0.2703*vdd*vdd-0.0000*(vin-1.3) : -0.6724+1.1725*vdd-0.2559*vdd*vdd+0.0001*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.3076+1.3369*vdd-0.2265*vdd*vdd+0.7356*(vin-1.3) : 0.3894+1.2917*vdd-0.2237*vdd*vdd+0.7354*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.3076+1.3369*vdd-0.2265*vdd*vdd+0.7356*(vin-1.3) : 0.3894+1.2917*vdd-0.2237*vdd*vdd+0.7354*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.3067+1.3375*vdd-0.2266*vdd*vdd+0.7356*(vin-1.3) : 0.3900+1.2913*vdd-0.2236*vdd*vdd+0.7353*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.3067+1.3375*vdd-0.2266*vdd*vdd+0.7356*(vin-1.3) : 0.3900+1.2913*vdd-0.2236*vdd*vdd+0.7353*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.1778+1.1172*vdd-0.0216*vdd*vdd+0.0000*(vin-1.3) : -0.1105+1.0736*vdd-0.0141*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.nref)={range_hi ? -0.6482+1.1631*vdd-0.2431*vdd*vdd+0.0000*(vin-1.3) : -1.0432+1.4238*vdd-0.2907*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2942+0.0034*vdd-0.0005*vdd*vdd+1.0002*(vin-1.3) : 1.2503+0.0302*vdd-0.0045*vdd*vdd+0.9997*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_1)={range_hi ? -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ovl_b)={range_hi ? -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0001+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl)={range_hi ? -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rdl_b)={range_hi ? 0.0256-0.0163*vdd+0.0026*vdd*vdd+0.0000*(vin-1.3) : -0.0316+1.0202*vdd-0.0032*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3001-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3000+0.0000*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3002-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2999+0.0000*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2999+0.0000*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.sa)={range_hi ? 0.3645+1.2974*vdd-0.2181*vdd*vdd+0.7356*(vin-1.3) : 0.3685+1.3018*vdd-0.2231*vdd*vdd+0.7354*(vin-1.3)}
.nodeset v(xdut.xservo.sb)={range_hi ? 0.3638+1.2978*vdd-0.2182*vdd*vdd+0.7356*(vin-1.3) : 0.3675+1.3024*vdd-0.2232*vdd*vdd+0.7354*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 0.7543+0.2469*vdd-0.0806*vdd*vdd-0.0129*(vin-1.3) : 0.2455+0.5735*vdd-0.1379*vdd*vdd-0.0117*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.5059-0.1614*vdd+0.0300*vdd*vdd+1.0299*(vin-1.3) : 5.8687-2.1779*vdd+0.3453*vdd*vdd+0.9574*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 0.7567+0.2454*vdd-0.0803*vdd*vdd-0.0129*(vin-1.3) : 5.8687-2.1780*vdd+0.3453*vdd*vdd+0.9574*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 5.4440-1.9002*vdd+0.2969*vdd*vdd+0.9655*(vin-1.3) : 5.8682-2.1776*vdd+0.3452*vdd*vdd+0.9574*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -0.9806+1.3599*vdd-0.2814*vdd*vdd-0.0001*(vin-1.3) : -0.7513+1.2258*vdd-0.2664*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.2233+3.0797*vdd-0.6350*vdd*vdd-0.0003*(vin-1.3) : -1.8462+2.8690*vdd-0.6161*vdd*vdd-0.0001*(vin-1.3)}
.nodeset v(xdut.xservo.tcf)={range_hi ? -0.0010+1.0006*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0016+1.0010*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.4976+1.2096*vdd-0.2032*vdd*vdd+0.7338*(vin-1.3) : 0.4037+1.2786*vdd-0.2192*vdd*vdd+0.7349*(vin-1.3)}
.nodeset v(xdut.xservo.tct)={range_hi ? 0.5022+1.2066*vdd-0.2027*vdd*vdd+0.7337*(vin-1.3) : 0.4049+1.2778*vdd-0.2191*vdd*vdd+0.7349*(vin-1.3)}
.nodeset v(xdut.xservo.tf)={range_hi ? -0.0209+1.0133*vdd-0.0021*vdd*vdd+0.0000*(vin-1.3) : -0.0326+1.0208*vdd-0.0033*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tfl)={range_hi ? 0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.tout)={range_hi ? 0.7586+0.4104*vdd-0.0749*vdd*vdd+0.9328*(vin-1.3) : 0.4778+0.6272*vdd-0.1151*vdd*vdd+0.9173*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.7586+0.4104*vdd-0.0749*vdd*vdd+0.9328*(vin-1.3) : 0.4778+0.6272*vdd-0.1151*vdd*vdd+0.9173*(vin-1.3)}
.nodeset v(xdut.xservo.xcdl.1)={range_hi ? -0.0798+1.0508*vdd-0.0081*vdd*vdd+0.0000*(vin-1.3) : -0.1249+1.0795*vdd-0.0126*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcedge.1)={range_hi ? 0.0256-0.0163*vdd+0.0026*vdd*vdd+0.0000*(vin-1.3) : -0.0316+1.0202*vdd-0.0032*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3004-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.2999+0.0000*vdd-0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.7586+0.4104*vdd-0.0749*vdd*vdd+0.9328*(vin-1.3) : 0.4778+0.6272*vdd-0.1151*vdd*vdd+0.9173*(vin-1.3)}
.nodeset v(xdut.xservo.xctf.1)={range_hi ? -0.0209+1.0133*vdd-0.0021*vdd*vdd+0.0000*(vin-1.3) : -0.0326+1.0208*vdd-0.0033*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.lim)={range_hi ? 7.0092-2.1895*vdd+0.2704*vdd*vdd+0.0000*(vin-1.3) : 4.2869-0.4096*vdd-0.0448*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.okb)={range_hi ? 0.3659-0.1941*vdd+0.0287*vdd*vdd+0.0000*(vin-1.3) : 0.3528-0.1829*vdd+0.0260*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.s1)={range_hi ? 4.1331-1.0967*vdd+0.1147*vdd*vdd+0.0000*(vin-1.3) : 2.4547-0.0069*vdd-0.0776*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xvdet.s2)={range_hi ? 1.2569-0.0039*vdd-0.0409*vdd*vdd+0.0000*(vin-1.3) : 0.6225+0.3959*vdd-0.1104*vdd*vdd+0.0000*(vin-1.3)}

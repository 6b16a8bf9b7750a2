* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5123*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.0837+2.0970*vdd-0.1589*vdd*vdd-0.8018*(vin-1.3) : -2.0815+0.7867*vdd+0.0736*vdd*vdd-0.8620*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.0125+2.0519*vdd-0.1518*vdd*vdd-0.8078*(vin-1.3) : -1.9301+0.6913*vdd+0.0886*vdd*vdd-0.8772*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -3.9011+1.9583*vdd-0.1336*vdd*vdd-0.7790*(vin-1.3) : -1.8048+0.5740*vdd+0.1127*vdd*vdd-0.8314*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3) : 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.3839+0.4053*vdd+0.1465*vdd*vdd+0.0000*(vin-1.3) : 0.0382+0.1271*vdd+0.1966*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? 0.0383+0.1270*vdd+0.1966*vdd*vdd+0.0000*(vin-1.3) : 0.6236-0.2605*vdd+0.2672*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? -0.1509+0.8020*vdd-0.1758*vdd*vdd+0.0053*(vin-1.3) : -0.2293+0.8527*vdd-0.1840*vdd*vdd+0.0134*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.5005-0.1581*vdd+0.0295*vdd*vdd+1.0320*(vin-1.3) : 1.7292-0.3250*vdd+0.0592*vdd*vdd+1.1113*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4097-0.1007*vdd+0.0204*vdd*vdd+1.0398*(vin-1.3) : 1.5360-0.2034*vdd+0.0401*vdd*vdd+1.1315*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.3599-0.8716*vdd+0.1965*vdd*vdd+1.0034*(vin-1.3) : 1.6499-1.0626*vdd+0.2298*vdd*vdd+1.0719*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3) : -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3) : 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.3955+1.3364*vdd-0.3128*vdd*vdd-0.0000*(vin-1.3) : 0.3955+1.3364*vdd-0.3128*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -2.7680+1.9851*vdd-0.1348*vdd*vdd-0.0000*(vin-1.3) : -2.7680+1.9851*vdd-0.1348*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3) : -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0004+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0004+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.2719-1.4600*vdd+0.2538*vdd*vdd+0.0000*(vin-1.3) : 2.2719-1.4600*vdd+0.2538*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup1)={range_hi ? 0.0893+0.9539*vdd+0.0034*vdd*vdd+0.0000*(vin-1.3) : 0.0893+0.9539*vdd+0.0034*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup2)={range_hi ? 0.1804+0.9069*vdd+0.0067*vdd*vdd+0.0000*(vin-1.3) : 0.1804+0.9069*vdd+0.0067*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup3)={range_hi ? 0.2734+0.8591*vdd+0.0101*vdd*vdd+0.0000*(vin-1.3) : 0.2734+0.8591*vdd+0.0101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup4)={range_hi ? 0.3685+0.8103*vdd+0.0135*vdd*vdd+0.0000*(vin-1.3) : 0.3685+0.8103*vdd+0.0135*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup5)={range_hi ? 0.4659+0.7603*vdd+0.0170*vdd*vdd+0.0000*(vin-1.3) : 0.4659+0.7603*vdd+0.0170*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup6)={range_hi ? 0.5660+0.7091*vdd+0.0205*vdd*vdd+0.0000*(vin-1.3) : 0.5660+0.7091*vdd+0.0205*vdd*vdd-0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbias.r4)={range_hi ? 1.7039-1.0950*vdd+0.1903*vdd*vdd+0.0000*(vin-1.3) : 1.7039-1.0950*vdd+0.1903*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3) : 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3) : 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3) : 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3) : 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 0.9939-0.6387*vdd+0.1110*vdd*vdd+0.0000*(vin-1.3) : 0.9939-0.6387*vdd+0.1110*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.8519-0.5475*vdd+0.0952*vdd*vdd+0.0000*(vin-1.3) : 0.8519-0.5475*vdd+0.0952*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.7100-0.4562*vdd+0.0793*vdd*vdd+0.0000*(vin-1.3) : 0.7100-0.4562*vdd+0.0793*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3) : 0.5680-0.3650*vdd+0.0634*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3) : 0.4260-0.2737*vdd+0.0476*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3) : 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3) : 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3) : -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.9070+0.5597*vdd-0.0810*vdd*vdd+0.0000*(vin-1.3) : -0.9070+0.5597*vdd-0.0810*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3) : -0.4081+0.2514*vdd-0.0362*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -2.3757+1.4709*vdd-0.2157*vdd*vdd+0.0000*(vin-1.3) : -2.3757+1.4709*vdd-0.2157*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0125-0.0081*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3) : 0.0125-0.0081*vdd+0.0013*vdd*vdd-0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.3442+0.4766*vdd-0.1241*vdd*vdd-0.1107*(vin-1.3) : 0.5395+0.3526*vdd-0.1026*vdd*vdd-0.1247*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.3405+0.4804*vdd-0.1249*vdd*vdd-0.1120*(vin-1.3) : 0.5251+0.3646*vdd-0.1050*vdd*vdd-0.1301*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.2857+0.3752*vdd+0.1374*vdd*vdd-0.1358*(vin-1.3) : -0.3954+0.4483*vdd+0.1254*vdd*vdd-0.1432*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.2607+0.3593*vdd+0.1400*vdd*vdd-0.1370*(vin-1.3) : -0.3459+0.4169*vdd+0.1303*vdd*vdd-0.1460*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3) : -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -3.5730+2.5383*vdd-0.2331*vdd*vdd+0.0029*(vin-1.3) : -1.3894+1.0966*vdd+0.0226*vdd*vdd+0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -3.5733+2.5385*vdd-0.2332*vdd*vdd+0.0030*(vin-1.3) : -1.3897+1.0968*vdd+0.0226*vdd*vdd+0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -3.5732+2.5386*vdd-0.2332*vdd*vdd+0.0028*(vin-1.3) : -1.3898+1.0969*vdd+0.0226*vdd*vdd+0.0014*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? -0.1498+0.8013*vdd-0.1756*vdd*vdd+0.0053*(vin-1.3) : -0.2278+0.8517*vdd-0.1839*vdd*vdd+0.0132*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? -0.1488+0.8006*vdd-0.1755*vdd*vdd+0.0054*(vin-1.3) : -0.2190+0.8458*vdd-0.1829*vdd*vdd+0.0136*(vin-1.3)}
.nodeset v(xdut.xbq.xc1.s)={range_hi ? -0.3666+0.4284*vdd+0.1099*vdd*vdd-0.1307*(vin-1.3) : -0.4064+0.4563*vdd+0.1051*vdd*vdd-0.1403*(vin-1.3)}
.nodeset v(xdut.xbq.xc2.s)={range_hi ? -0.3539+0.4203*vdd+0.1112*vdd*vdd-0.1317*(vin-1.3) : -0.3797+0.4395*vdd+0.1078*vdd*vdd-0.1428*(vin-1.3)}
.nodeset v(xdut.xbq.xcu.s)={range_hi ? -0.3266+0.3992*vdd+0.1151*vdd*vdd-0.1268*(vin-1.3) : -0.3266+0.3992*vdd+0.1151*vdd*vdd-0.1268*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.idle)={range_hi ? 1.4772-0.1430*vdd+0.0268*vdd*vdd+1.0282*(vin-1.3) : 1.7292-0.3250*vdd+0.0592*vdd*vdd+1.1113*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.kd)={range_hi ? 0.3080+0.5184*vdd-0.1263*vdd*vdd-0.0014*(vin-1.3) : 2.0139-1.2570*vdd+0.2006*vdd*vdd+0.0419*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.tail)={range_hi ? 2.4309+0.0646*vdd-0.0503*vdd*vdd+1.0297*(vin-1.3) : 20.8383-13.4483*vdd+2.2403*vdd*vdd+1.0601*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.tsrc)={range_hi ? 2.5005+0.0185*vdd-0.0425*vdd*vdd+1.0271*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.xcf.1)={range_hi ? 1.5005-0.1581*vdd+0.0295*vdd*vdd+1.0320*(vin-1.3) : 1.7292-0.3250*vdd+0.0592*vdd*vdd+1.1113*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.xcs.1)={range_hi ? 1.4772-0.1430*vdd+0.0268*vdd*vdd+1.0282*(vin-1.3) : 1.7292-0.3250*vdd+0.0592*vdd*vdd+1.1113*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.idle)={range_hi ? 1.3867-0.0858*vdd+0.0178*vdd*vdd+1.0361*(vin-1.3) : 1.5360-0.2034*vdd+0.0401*vdd*vdd+1.1315*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.kd)={range_hi ? 0.3081+0.5183*vdd-0.1263*vdd*vdd-0.0014*(vin-1.3) : 1.9870-1.2400*vdd+0.1980*vdd*vdd+0.0450*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.tail)={range_hi ? 2.3402+0.1218*vdd-0.0594*vdd*vdd+1.0376*(vin-1.3) : 20.7860-13.4086*vdd+2.2330*vdd*vdd+1.0792*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.tsrc)={range_hi ? 2.4105+0.0754*vdd-0.0515*vdd*vdd+1.0349*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.xcf.1)={range_hi ? 1.4097-0.1007*vdd+0.0204*vdd*vdd+1.0398*(vin-1.3) : 1.5360-0.2034*vdd+0.0401*vdd*vdd+1.1315*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.xcs.1)={range_hi ? 1.3867-0.0858*vdd+0.0178*vdd*vdd+1.0361*(vin-1.3) : 1.5360-0.2034*vdd+0.0401*vdd*vdd+1.1315*(vin-1.3)}
.nodeset v(xdut.xbq.xn1.g)={range_hi ? 0.1848+0.6089*vdd-0.1338*vdd*vdd+0.2115*(vin-1.3) : -0.2170+0.8637*vdd-0.1774*vdd*vdd+0.2354*(vin-1.3)}
.nodeset v(xdut.xbq.xn1.xcc.1)={range_hi ? 0.1848+0.6089*vdd-0.1338*vdd*vdd+0.2115*(vin-1.3) : -0.2170+0.8637*vdd-0.1774*vdd*vdd+0.2354*(vin-1.3)}
.nodeset v(xdut.xbq.xn2.g)={range_hi ? 0.1920+0.6018*vdd-0.1323*vdd*vdd+0.2139*(vin-1.3) : -0.1907+0.8418*vdd-0.1731*vdd*vdd+0.2454*(vin-1.3)}
.nodeset v(xdut.xbq.xn2.xcc.1)={range_hi ? 0.1920+0.6018*vdd-0.1323*vdd*vdd+0.2139*(vin-1.3) : -0.1907+0.8418*vdd-0.1731*vdd*vdd+0.2454*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.g)={range_hi ? 0.2133+0.0472*vdd+0.1826*vdd*vdd-0.4870*(vin-1.3) : 0.0995+0.1296*vdd+0.1680*vdd*vdd-0.5227*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.s6)={range_hi ? -0.1069+0.7748*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1071+0.7749*vdd-0.1707*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.xcc.1)={range_hi ? 0.2133+0.0472*vdd+0.1826*vdd*vdd-0.4870*(vin-1.3) : 0.0995+0.1296*vdd+0.1680*vdd*vdd-0.5227*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.g)={range_hi ? 0.2566+0.0198*vdd+0.1869*vdd*vdd-0.4906*(vin-1.3) : 0.1914+0.0717*vdd+0.1771*vdd*vdd-0.5319*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.s6)={range_hi ? -0.1068+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1068+0.7748*vdd-0.1707*vdd*vdd-0.0017*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.xcc.1)={range_hi ? 0.2566+0.0198*vdd+0.1869*vdd*vdd-0.4906*(vin-1.3) : 0.1914+0.0717*vdd+0.1771*vdd*vdd-0.5319*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.g)={range_hi ? 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3) : 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.s6)={range_hi ? -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.xcc.1)={range_hi ? 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3) : 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3)}
.nodeset v(xdut.xbq.xs1.c)={range_hi ? -2.0452+1.5509*vdd-0.0799*vdd*vdd-0.4009*(vin-1.3) : -1.0443+0.8958*vdd+0.0363*vdd*vdd-0.4311*(vin-1.3)}
.nodeset v(xdut.xbq.xs1.xcc.1)={range_hi ? -4.0837+2.0970*vdd-0.1589*vdd*vdd-0.8018*(vin-1.3) : -2.0815+0.7867*vdd+0.0736*vdd*vdd-0.8620*(vin-1.3)}
.nodeset v(xdut.xbq.xs2.c)={range_hi ? -2.0076+1.5271*vdd-0.0761*vdd*vdd-0.4033*(vin-1.3) : -0.9672+0.8473*vdd+0.0440*vdd*vdd-0.4382*(vin-1.3)}
.nodeset v(xdut.xbq.xs2.xcc.1)={range_hi ? -4.0125+2.0519*vdd-0.1518*vdd*vdd-0.8078*(vin-1.3) : -1.9301+0.6913*vdd+0.0886*vdd*vdd-0.8772*(vin-1.3)}
.nodeset v(xdut.xbq.xsu.c)={range_hi ? -1.9566+1.4830*vdd-0.0675*vdd*vdd-0.3888*(vin-1.3) : -0.8596+0.7586*vdd+0.0610*vdd*vdd-0.3892*(vin-1.3)}
.nodeset v(xdut.xbq.xsu.xcc.1)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5123*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.4744-0.2229*vdd+0.0029*vdd*vdd-0.0000*(vin-1.3) : 1.4744-0.2229*vdd+0.0029*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? -0.1060+0.7790*vdd-0.1724*vdd*vdd-0.0000*(vin-1.3) : -0.1060+0.7790*vdd-0.1724*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3) : -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3) : -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3) : 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? -0.1570+0.2892*vdd+0.1517*vdd*vdd-0.1331*(vin-1.3) : -0.2039+0.3195*vdd+0.1468*vdd*vdd-0.1397*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -3.5733+2.5386*vdd-0.2332*vdd*vdd+0.0029*(vin-1.3) : -1.3897+1.0968*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3369-0.0243*vdd+0.0041*vdd*vdd+1.0042*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3259+0.3988*vdd+0.1152*vdd*vdd-0.1271*(vin-1.3) : -0.3447+0.4111*vdd+0.1131*vdd*vdd-0.1354*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.3459-0.8584*vdd+0.1938*vdd*vdd+0.9975*(vin-1.3) : 1.6499-1.0626*vdd+0.2298*vdd*vdd+1.0719*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.3143+0.5161*vdd-0.1261*vdd*vdd-0.0020*(vin-1.3) : 3.6077-2.2951*vdd+0.3664*vdd*vdd+0.0380*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.2958-0.6504*vdd+0.1168*vdd*vdd+1.0002*(vin-1.3) : 28.7977-18.3843*vdd+2.9575*vdd*vdd+0.5863*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.4400-0.7265*vdd+0.1281*vdd*vdd+0.8839*(vin-1.3) : -0.0029+1.0018*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.3599-0.8716*vdd+0.1965*vdd*vdd+1.0034*(vin-1.3) : 1.6499-1.0626*vdd+0.2298*vdd*vdd+1.0719*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.3459-0.8584*vdd+0.1938*vdd*vdd+0.9975*(vin-1.3) : 1.6499-1.0626*vdd+0.2298*vdd*vdd+1.0719*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.1734+0.6178*vdd-0.1355*vdd*vdd+0.2099*(vin-1.3) : -0.2173+0.8652*vdd-0.1778*vdd*vdd+0.2402*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.1734+0.6178*vdd-0.1355*vdd*vdd+0.2099*(vin-1.3) : -0.2173+0.8652*vdd-0.1778*vdd*vdd+0.2402*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3197-0.0346*vdd+0.1976*vdd*vdd-0.4736*(vin-1.3) : 0.2604+0.0045*vdd+0.1911*vdd*vdd-0.5047*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1070+0.7748*vdd-0.1707*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3197-0.0346*vdd+0.1976*vdd*vdd-0.4736*(vin-1.3) : 0.2604+0.0045*vdd+0.1911*vdd*vdd-0.5047*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -1.9533+1.4814*vdd-0.0673*vdd*vdd-0.3894*(vin-1.3) : -0.9055+0.7894*vdd+0.0559*vdd*vdd-0.4156*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -3.9011+1.9583*vdd-0.1336*vdd*vdd-0.7790*(vin-1.3) : -1.8048+0.5740*vdd+0.1127*vdd*vdd-0.8314*(vin-1.3)}
.nodeset v(xdut.xservo.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.chd)={range_hi ? -0.9320+1.3416*vdd-0.2748*vdd*vdd-0.0012*(vin-1.3) : -1.2490+1.5578*vdd-0.3156*vdd*vdd-0.0170*(vin-1.3)}
.nodeset v(xdut.xservo.chs)={range_hi ? 0.3113+1.3334*vdd-0.2231*vdd*vdd+0.7353*(vin-1.3) : 0.2279+1.3947*vdd-0.2371*vdd*vdd+0.7738*(vin-1.3)}
.nodeset v(xdut.xservo.cld)={range_hi ? -0.9349+1.3433*vdd-0.2750*vdd*vdd-0.0002*(vin-1.3) : -1.2048+1.5285*vdd-0.3107*vdd*vdd+0.0119*(vin-1.3)}
.nodeset v(xdut.xservo.cls)={range_hi ? 0.3142+1.3318*vdd-0.2228*vdd*vdd+0.7342*(vin-1.3) : 0.1702+1.4329*vdd-0.2435*vdd*vdd+0.7433*(vin-1.3)}
.nodeset v(xdut.xservo.ga)={range_hi ? 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.gb)={range_hi ? 1.2939+0.0035*vdd-0.0005*vdd*vdd+1.0025*(vin-1.3) : 1.4172-0.0777*vdd+0.0129*vdd*vdd+1.0709*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.9325+1.3385*vdd-0.2795*vdd*vdd-0.0013*(vin-1.3) : -0.4474+1.0450*vdd-0.2396*vdd*vdd-0.0427*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.9323+1.3383*vdd-0.2795*vdd*vdd-0.0012*(vin-1.3) : -0.4473+1.0449*vdd-0.2396*vdd*vdd-0.0426*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.2788+1.3637*vdd-0.2334*vdd*vdd+0.7365*(vin-1.3) : 0.5833+1.1779*vdd-0.2082*vdd*vdd+0.7595*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.2788+1.3637*vdd-0.2334*vdd*vdd+0.7365*(vin-1.3) : 0.5833+1.1779*vdd-0.2082*vdd*vdd+0.7595*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.2787+1.3638*vdd-0.2334*vdd*vdd+0.7365*(vin-1.3) : 0.6011+1.1666*vdd-0.2064*vdd*vdd+0.7594*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.2787+1.3638*vdd-0.2334*vdd*vdd+0.7365*(vin-1.3) : 0.6011+1.1666*vdd-0.2064*vdd*vdd+0.7594*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.1753+1.1142*vdd-0.0210*vdd*vdd+0.0000*(vin-1.3) : -0.1106+1.0729*vdd-0.0139*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.norm)={range_hi ? -0.0312+1.0198*vdd-0.0032*vdd*vdd-0.0000*(vin-1.3) : -0.0895+1.0570*vdd-0.0091*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ohi)={range_hi ? 0.0039-0.0025*vdd+0.0005*vdd*vdd+0.0001*(vin-1.3) : 0.0056-0.0037*vdd+0.0007*vdd*vdd+0.0017*(vin-1.3)}
.nodeset v(xdut.xservo.olo)={range_hi ? 0.0042-0.0027*vdd+0.0005*vdd*vdd+0.0000*(vin-1.3) : 0.0011-0.0007*vdd+0.0002*vdd*vdd-0.0011*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2939+0.0035*vdd-0.0005*vdd*vdd+1.0025*(vin-1.3) : 1.4172-0.0777*vdd+0.0129*vdd*vdd+1.0709*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3002-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3004-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3007-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3007-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 0.3651+0.4999*vdd-0.1250*vdd*vdd-0.0186*(vin-1.3) : -0.1447+0.8291*vdd-0.1824*vdd*vdd-0.0481*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.5036-0.1601*vdd+0.0299*vdd*vdd+1.0321*(vin-1.3) : 3.4590-0.5882*vdd+0.0666*vdd*vdd+0.8703*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 0.3665+0.4990*vdd-0.1249*vdd*vdd-0.0186*(vin-1.3) : 3.4591-0.5882*vdd+0.0666*vdd*vdd+0.8703*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 3.4790-0.6021*vdd+0.0671*vdd*vdd+0.9621*(vin-1.3) : 3.4585-0.5878*vdd+0.0665*vdd*vdd+0.8703*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -1.0135+1.3930*vdd-0.2902*vdd*vdd-0.0013*(vin-1.3) : -0.5252+1.0976*vdd-0.2501*vdd*vdd-0.0426*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.3640+3.1973*vdd-0.6618*vdd*vdd-0.0030*(vin-1.3) : -1.4099+2.6275*vdd-0.5869*vdd*vdd-0.0956*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.3087+1.3415*vdd-0.2277*vdd*vdd+0.7365*(vin-1.3) : 0.5015+1.2268*vdd-0.2139*vdd*vdd+0.7595*(vin-1.3)}
.nodeset v(xdut.xservo.tcx)={range_hi ? -0.0019+1.0012*vdd-0.0002*vdd*vdd+0.0000*(vin-1.3) : -0.0054+1.0034*vdd-0.0005*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.7597+0.4127*vdd-0.0757*vdd*vdd+0.9260*(vin-1.3) : 0.0774+0.8897*vdd-0.1579*vdd*vdd+0.7512*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.7597+0.4127*vdd-0.0757*vdd*vdd+0.9260*(vin-1.3) : 0.0774+0.8897*vdd-0.1579*vdd*vdd+0.7512*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}

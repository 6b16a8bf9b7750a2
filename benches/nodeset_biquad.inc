* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5122*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.0833+2.0966*vdd-0.1588*vdd*vdd-0.8001*(vin-1.3) : -1.9591+0.7057*vdd+0.0870*vdd*vdd-0.8022*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.0121+2.0515*vdd-0.1517*vdd*vdd-0.8060*(vin-1.3) : -1.8042+0.6081*vdd+0.1024*vdd*vdd-0.8159*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3) : 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? -0.1510+0.8021*vdd-0.1758*vdd*vdd+0.0053*(vin-1.3) : -0.2346+0.8561*vdd-0.1846*vdd*vdd+0.0126*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.5002-0.1577*vdd+0.0294*vdd*vdd+1.0297*(vin-1.3) : 1.5763-0.2237*vdd+0.0425*vdd*vdd+1.0316*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4093-0.1003*vdd+0.0203*vdd*vdd+1.0375*(vin-1.3) : 1.3789-0.0994*vdd+0.0229*vdd*vdd+1.0496*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3) : -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3) : 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.3955+1.3364*vdd-0.3128*vdd*vdd+0.0000*(vin-1.3) : 0.3955+1.3364*vdd-0.3128*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -2.7680+1.9851*vdd-0.1348*vdd*vdd+0.0000*(vin-1.3) : -2.7680+1.9851*vdd-0.1348*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3) : -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbias.r5)={range_hi ? 1.5619-1.0037*vdd+0.1745*vdd*vdd-0.0000*(vin-1.3) : 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3) : 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3) : 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3) : 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 0.9939-0.6387*vdd+0.1110*vdd*vdd-0.0000*(vin-1.3) : 0.9939-0.6387*vdd+0.1110*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.8519-0.5475*vdd+0.0952*vdd*vdd+0.0000*(vin-1.3) : 0.8519-0.5475*vdd+0.0952*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.7100-0.4562*vdd+0.0793*vdd*vdd-0.0000*(vin-1.3) : 0.7100-0.4562*vdd+0.0793*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3) : 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3) : 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3) : 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3) : 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3) : -1.5382+0.9507*vdd-0.1385*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.9070+0.5597*vdd-0.0810*vdd*vdd+0.0000*(vin-1.3) : -0.9070+0.5597*vdd-0.0810*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3) : -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.start)={range_hi ? -2.3757+1.4709*vdd-0.2157*vdd*vdd+0.0000*(vin-1.3) : -2.3757+1.4709*vdd-0.2157*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved)={range_hi ? 0.0125-0.0081*vdd+0.0013*vdd*vdd-0.0000*(vin-1.3) : 0.0125-0.0081*vdd+0.0013*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved1)={range_hi ? -0.4747+1.3096*vdd-0.0548*vdd*vdd+0.0000*(vin-1.3) : -0.4747+1.3096*vdd-0.0548*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved2)={range_hi ? -1.0443+1.6811*vdd-0.1206*vdd*vdd+0.0000*(vin-1.3) : -1.0443+1.6811*vdd-0.1206*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.starved3)={range_hi ? -1.7978+2.1725*vdd-0.2078*vdd*vdd+0.0000*(vin-1.3) : -1.7978+2.1725*vdd-0.2078*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vn)={range_hi ? 5.1464-2.5337*vdd+0.4002*vdd*vdd+0.0000*(vin-1.3) : 5.1464-2.5337*vdd+0.4002*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.vp)={range_hi ? -4.8831+3.3751*vdd-0.3804*vdd*vdd+0.0000*(vin-1.3) : -4.8831+3.3751*vdd-0.3804*vdd*vdd-0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.3442+0.4766*vdd-0.1241*vdd*vdd-0.1106*(vin-1.3) : 0.5496+0.3459*vdd-0.1015*vdd*vdd-0.1197*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.3404+0.4804*vdd-0.1249*vdd*vdd-0.1117*(vin-1.3) : 0.5418+0.3535*vdd-0.1031*vdd*vdd-0.1212*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.2851+0.3748*vdd+0.1375*vdd*vdd-0.1356*(vin-1.3) : -0.3436+0.4146*vdd+0.1308*vdd*vdd-0.1353*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.2601+0.3589*vdd+0.1400*vdd*vdd-0.1368*(vin-1.3) : -0.2920+0.3820*vdd+0.1360*vdd*vdd-0.1377*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3) : -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -3.5730+2.5383*vdd-0.2331*vdd*vdd+0.0029*(vin-1.3) : -1.3896+1.0967*vdd+0.0226*vdd*vdd+0.0014*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -3.5733+2.5385*vdd-0.2332*vdd*vdd+0.0030*(vin-1.3) : -1.3899+1.0969*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -3.5732+2.5386*vdd-0.2332*vdd*vdd+0.0028*(vin-1.3) : -1.3898+1.0969*vdd+0.0226*vdd*vdd+0.0014*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? -0.1499+0.8013*vdd-0.1756*vdd*vdd+0.0053*(vin-1.3) : -0.2310+0.8537*vdd-0.1842*vdd*vdd+0.0127*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? -0.1488+0.8006*vdd-0.1755*vdd*vdd+0.0054*(vin-1.3) : -0.2239+0.8490*vdd-0.1834*vdd*vdd+0.0128*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.4744-0.2229*vdd+0.0029*vdd*vdd-0.0000*(vin-1.3) : 1.4744-0.2229*vdd+0.0029*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? -0.1060+0.7790*vdd-0.1724*vdd*vdd+0.0000*(vin-1.3) : -0.1060+0.7790*vdd-0.1724*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3) : -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3) : -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3) : 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3)}

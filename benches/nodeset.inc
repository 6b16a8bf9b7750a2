* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand
.nodeset v(xdut.bgood)={range_hi ? -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3) : -0.0006+1.0004*vdd-0.0001*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.en_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.i0u)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5123*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.i0v1)={range_hi ? -4.0792+2.0939*vdd-0.1584*vdd*vdd-0.8012*(vin-1.3) : -2.0839+0.7838*vdd+0.0747*vdd*vdd-0.8414*(vin-1.3)}
.nodeset v(xdut.i0v2)={range_hi ? -4.0079+2.0488*vdd-0.1513*vdd*vdd-0.8072*(vin-1.3) : -1.9321+0.6882*vdd+0.0898*vdd*vdd-0.8560*(vin-1.3)}
.nodeset v(xdut.i0vo)={range_hi ? -3.8967+1.9553*vdd-0.1331*vdd*vdd-0.7785*(vin-1.3) : -1.8092+0.5725*vdd+0.1136*vdd*vdd-0.8115*(vin-1.3)}
.nodeset v(xdut.ib_i0)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.ib_ls)={range_hi ? 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3) : 2.3093+0.1354*vdd-0.1075*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv2)={range_hi ? -0.3839+0.4053*vdd+0.1465*vdd*vdd+0.0000*(vin-1.3) : 0.0382+0.1271*vdd+0.1966*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.isrv4)={range_hi ? 0.0383+0.1270*vdd+0.1966*vdd*vdd+0.0000*(vin-1.3) : 0.6236-0.2605*vdd+0.2672*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.n3)={range_hi ? -0.1510+0.8021*vdd-0.1758*vdd*vdd+0.0053*(vin-1.3) : -0.2305+0.8535*vdd-0.1842*vdd*vdd+0.0131*(vin-1.3)}
.nodeset v(xdut.range_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.v1)={range_hi ? 1.4951-0.1544*vdd+0.0289*vdd*vdd+1.0312*(vin-1.3) : 1.7365-0.3239*vdd+0.0582*vdd*vdd+1.0837*(vin-1.3)}
.nodeset v(xdut.v2)={range_hi ? 1.4042-0.0970*vdd+0.0198*vdd*vdd+1.0390*(vin-1.3) : 1.5430-0.2021*vdd+0.0390*vdd*vdd+1.1032*(vin-1.3)}
.nodeset v(xdut.v3)={range_hi ? 1.3547-0.8681*vdd+0.1960*vdd*vdd+1.0027*(vin-1.3) : 1.6598-1.0631*vdd+0.2291*vdd*vdd+1.0455*(vin-1.3)}
.nodeset v(xdut.vlim)={range_hi ? -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3) : -1.5082+1.9982*vdd-0.1692*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn1)={range_hi ? 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3) : 1.4922-0.2298*vdd+0.0031*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.vn2)={range_hi ? 0.3955+1.3364*vdd-0.3128*vdd*vdd+0.0000*(vin-1.3) : 0.3955+1.3364*vdd-0.3128*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vp1)={range_hi ? -2.7680+1.9851*vdd-0.1348*vdd*vdd+0.0000*(vin-1.3) : -2.7680+1.9851*vdd-0.1348*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.vp2)={range_hi ? -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3) : -3.6475+1.3897*vdd+0.0305*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.kick)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor1)={range_hi ? -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0002+1.0001*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nor2)={range_hi ? -0.0004+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3) : -0.0004+1.0002*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.nr)={range_hi ? 2.2719-1.4600*vdd+0.2538*vdd*vdd+0.0000*(vin-1.3) : 2.2719-1.4600*vdd+0.2538*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup1)={range_hi ? 0.0893+0.9539*vdd+0.0034*vdd*vdd+0.0000*(vin-1.3) : 0.0893+0.9539*vdd+0.0034*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup2)={range_hi ? 0.1804+0.9069*vdd+0.0067*vdd*vdd+0.0000*(vin-1.3) : 0.1804+0.9069*vdd+0.0067*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup3)={range_hi ? 0.2734+0.8591*vdd+0.0101*vdd*vdd+0.0000*(vin-1.3) : 0.2734+0.8591*vdd+0.0101*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup4)={range_hi ? 0.3685+0.8103*vdd+0.0135*vdd*vdd+0.0000*(vin-1.3) : 0.3685+0.8103*vdd+0.0135*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup5)={range_hi ? 0.4659+0.7603*vdd+0.0170*vdd*vdd+0.0000*(vin-1.3) : 0.4659+0.7603*vdd+0.0170*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.pullup6)={range_hi ? 0.5660+0.7091*vdd+0.0205*vdd*vdd+0.0000*(vin-1.3) : 0.5660+0.7091*vdd+0.0205*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbias.r1)={range_hi ? 2.1299-1.3687*vdd+0.2379*vdd*vdd+0.0000*(vin-1.3) : 2.1299-1.3687*vdd+0.2379*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r2)={range_hi ? 1.9879-1.2775*vdd+0.2220*vdd*vdd+0.0000*(vin-1.3) : 1.9879-1.2775*vdd+0.2220*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r3)={range_hi ? 1.8459-1.1862*vdd+0.2062*vdd*vdd+0.0000*(vin-1.3) : 1.8459-1.1862*vdd+0.2062*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r4)={range_hi ? 1.7039-1.0950*vdd+0.1903*vdd*vdd+0.0000*(vin-1.3) : 1.7039-1.0950*vdd+0.1903*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r5)={range_hi ? 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3) : 1.5619-1.0037*vdd+0.1745*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r6)={range_hi ? 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3) : 1.4199-0.9125*vdd+0.1586*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r7)={range_hi ? 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3) : 1.2779-0.8212*vdd+0.1427*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r8)={range_hi ? 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3) : 1.1359-0.7300*vdd+0.1269*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r9)={range_hi ? 0.9939-0.6387*vdd+0.1110*vdd*vdd+0.0000*(vin-1.3) : 0.9939-0.6387*vdd+0.1110*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r10)={range_hi ? 0.8519-0.5475*vdd+0.0952*vdd*vdd+0.0000*(vin-1.3) : 0.8519-0.5475*vdd+0.0952*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r11)={range_hi ? 0.7100-0.4562*vdd+0.0793*vdd*vdd+0.0000*(vin-1.3) : 0.7100-0.4562*vdd+0.0793*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r12)={range_hi ? 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3) : 0.5680-0.3650*vdd+0.0634*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r13)={range_hi ? 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3) : 0.4260-0.2737*vdd+0.0476*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r14)={range_hi ? 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3) : 0.2840-0.1825*vdd+0.0317*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.r15)={range_hi ? 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3) : 0.1420-0.0912*vdd+0.0159*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense1)={range_hi ? -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3) : -1.5382+0.9507*vdd-0.1385*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense2)={range_hi ? -0.9070+0.5597*vdd-0.0810*vdd*vdd+0.0000*(vin-1.3) : -0.9070+0.5597*vdd-0.0810*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbias.sense3)={range_hi ? -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3) : -0.4081+0.2514*vdd-0.0362*vdd*vdd+0.0000*(vin-1.3)}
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
.nodeset v(xdut.xbq.c1)={range_hi ? 0.3446+0.4764*vdd-0.1240*vdd*vdd-0.1107*(vin-1.3) : 0.5388+0.3526*vdd-0.1026*vdd*vdd-0.1230*(vin-1.3)}
.nodeset v(xdut.xbq.c2)={range_hi ? 0.3410+0.4800*vdd-0.1248*vdd*vdd-0.1119*(vin-1.3) : 0.5232+0.3651*vdd-0.1049*vdd*vdd-0.1270*(vin-1.3)}
.nodeset v(xdut.xbq.d1)={range_hi ? -0.2843+0.3743*vdd+0.1376*vdd*vdd-0.1357*(vin-1.3) : -0.3858+0.4413*vdd+0.1266*vdd*vdd-0.1403*(vin-1.3)}
.nodeset v(xdut.xbq.d2)={range_hi ? -0.2593+0.3584*vdd+0.1401*vdd*vdd-0.1369*(vin-1.3) : -0.3358+0.4096*vdd+0.1316*vdd*vdd-0.1430*(vin-1.3)}
.nodeset v(xdut.xbq.du)={range_hi ? -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3) : -0.1574+0.2893*vdd+0.1517*vdd*vdd-0.1329*(vin-1.3)}
.nodeset v(xdut.xbq.g1)={range_hi ? -3.5730+2.5383*vdd-0.2331*vdd*vdd+0.0029*(vin-1.3) : -1.3894+1.0966*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.g2)={range_hi ? -3.5733+2.5385*vdd-0.2332*vdd*vdd+0.0030*(vin-1.3) : -1.3897+1.0968*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.gu)={range_hi ? -3.5732+2.5386*vdd-0.2332*vdd*vdd+0.0028*(vin-1.3) : -1.3898+1.0969*vdd+0.0226*vdd*vdd+0.0014*(vin-1.3)}
.nodeset v(xdut.xbq.n1)={range_hi ? -0.1499+0.8013*vdd-0.1756*vdd*vdd+0.0053*(vin-1.3) : -0.2285+0.8522*vdd-0.1840*vdd*vdd+0.0130*(vin-1.3)}
.nodeset v(xdut.xbq.n2)={range_hi ? -0.1489+0.8006*vdd-0.1755*vdd*vdd+0.0054*(vin-1.3) : -0.2200+0.8465*vdd-0.1830*vdd*vdd+0.0133*(vin-1.3)}
.nodeset v(xdut.xbq.xc1.s)={range_hi ? -0.3658+0.4278*vdd+0.1100*vdd*vdd-0.1306*(vin-1.3) : -0.4055+0.4550*vdd+0.1054*vdd*vdd-0.1369*(vin-1.3)}
.nodeset v(xdut.xbq.xc2.s)={range_hi ? -0.3531+0.4198*vdd+0.1113*vdd*vdd-0.1316*(vin-1.3) : -0.3787+0.4381*vdd+0.1081*vdd*vdd-0.1393*(vin-1.3)}
.nodeset v(xdut.xbq.xcu.s)={range_hi ? -0.3266+0.3992*vdd+0.1151*vdd*vdd-0.1268*(vin-1.3) : -0.3266+0.3992*vdd+0.1151*vdd*vdd-0.1268*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.idle)={range_hi ? 1.4718-0.1393*vdd+0.0262*vdd*vdd+1.0275*(vin-1.3) : 1.7365-0.3239*vdd+0.0582*vdd*vdd+1.0837*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.kd)={range_hi ? 0.3080+0.5184*vdd-0.1263*vdd*vdd-0.0014*(vin-1.3) : 2.0202-1.2607*vdd+0.2011*vdd*vdd+0.0413*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.tail)={range_hi ? 2.4255+0.0682*vdd-0.0509*vdd*vdd+1.0290*(vin-1.3) : 20.8523-13.4511*vdd+2.2398*vdd*vdd+1.0337*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.tsrc)={range_hi ? 2.4951+0.0221*vdd-0.0431*vdd*vdd+1.0263*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.xcf.1)={range_hi ? 1.4951-0.1544*vdd+0.0289*vdd*vdd+1.0312*(vin-1.3) : 1.7365-0.3239*vdd+0.0582*vdd*vdd+1.0837*(vin-1.3)}
.nodeset v(xdut.xbq.xk1.xcs.1)={range_hi ? 1.4718-0.1393*vdd+0.0262*vdd*vdd+1.0275*(vin-1.3) : 1.7365-0.3239*vdd+0.0582*vdd*vdd+1.0837*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.idle)={range_hi ? 1.3812-0.0821*vdd+0.0172*vdd*vdd+1.0353*(vin-1.3) : 1.5430-0.2021*vdd+0.0390*vdd*vdd+1.1032*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.kd)={range_hi ? 0.3081+0.5183*vdd-0.1263*vdd*vdd-0.0014*(vin-1.3) : 1.9936-1.2438*vdd+0.1985*vdd*vdd+0.0443*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.tail)={range_hi ? 2.3348+0.1256*vdd-0.0600*vdd*vdd+1.0368*(vin-1.3) : 20.8031-13.4131*vdd+2.2328*vdd*vdd+1.0521*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.tsrc)={range_hi ? 2.4050+0.0791*vdd-0.0521*vdd*vdd+1.0342*(vin-1.3) : -0.0027+1.0017*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.xcf.1)={range_hi ? 1.4042-0.0970*vdd+0.0198*vdd*vdd+1.0390*(vin-1.3) : 1.5430-0.2021*vdd+0.0390*vdd*vdd+1.1032*(vin-1.3)}
.nodeset v(xdut.xbq.xk2.xcs.1)={range_hi ? 1.3812-0.0821*vdd+0.0172*vdd*vdd+1.0353*(vin-1.3) : 1.5430-0.2021*vdd+0.0390*vdd*vdd+1.1032*(vin-1.3)}
.nodeset v(xdut.xbq.xn1.g)={range_hi ? 0.1841+0.6094*vdd-0.1339*vdd*vdd+0.2114*(vin-1.3) : -0.2155+0.8636*vdd-0.1775*vdd*vdd+0.2320*(vin-1.3)}
.nodeset v(xdut.xbq.xn1.xcc.1)={range_hi ? 0.1841+0.6094*vdd-0.1339*vdd*vdd+0.2114*(vin-1.3) : -0.2155+0.8636*vdd-0.1775*vdd*vdd+0.2320*(vin-1.3)}
.nodeset v(xdut.xbq.xn2.g)={range_hi ? 0.1910+0.6025*vdd-0.1324*vdd*vdd+0.2137*(vin-1.3) : -0.1872+0.8409*vdd-0.1732*vdd*vdd+0.2396*(vin-1.3)}
.nodeset v(xdut.xbq.xn2.xcc.1)={range_hi ? 0.1910+0.6025*vdd-0.1324*vdd*vdd+0.2137*(vin-1.3) : -0.1872+0.8409*vdd-0.1732*vdd*vdd+0.2396*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.g)={range_hi ? 0.2160+0.0454*vdd+0.1829*vdd*vdd-0.4866*(vin-1.3) : 0.0972+0.1284*vdd+0.1686*vdd*vdd-0.5103*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.s6)={range_hi ? -0.1069+0.7748*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1072+0.7749*vdd-0.1707*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp1.xcc.1)={range_hi ? 0.2160+0.0454*vdd+0.1829*vdd*vdd-0.4866*(vin-1.3) : 0.0972+0.1284*vdd+0.1686*vdd*vdd-0.5103*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.g)={range_hi ? 0.2593+0.0179*vdd+0.1872*vdd*vdd-0.4903*(vin-1.3) : 0.1894+0.0703*vdd+0.1777*vdd*vdd-0.5192*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.s6)={range_hi ? -0.1068+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1069+0.7748*vdd-0.1707*vdd*vdd-0.0016*(vin-1.3)}
.nodeset v(xdut.xbq.xp2.xcc.1)={range_hi ? 0.2593+0.0179*vdd+0.1872*vdd*vdd-0.4903*(vin-1.3) : 0.1894+0.0703*vdd+0.1777*vdd*vdd-0.5192*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.g)={range_hi ? 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3) : 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.s6)={range_hi ? -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1069+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xbq.xpu.xcc.1)={range_hi ? 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3) : 0.3167-0.0329*vdd+0.1974*vdd*vdd-0.4724*(vin-1.3)}
.nodeset v(xdut.xbq.xs1.c)={range_hi ? -2.0429+1.5494*vdd-0.0797*vdd*vdd-0.4006*(vin-1.3) : -1.0455+0.8944*vdd+0.0369*vdd*vdd-0.4208*(vin-1.3)}
.nodeset v(xdut.xbq.xs1.xcc.1)={range_hi ? -4.0792+2.0939*vdd-0.1584*vdd*vdd-0.8012*(vin-1.3) : -2.0839+0.7838*vdd+0.0747*vdd*vdd-0.8414*(vin-1.3)}
.nodeset v(xdut.xbq.xs2.c)={range_hi ? -2.0053+1.5255*vdd-0.0759*vdd*vdd-0.4031*(vin-1.3) : -0.9683+0.8457*vdd+0.0446*vdd*vdd-0.4276*(vin-1.3)}
.nodeset v(xdut.xbq.xs2.xcc.1)={range_hi ? -4.0079+2.0488*vdd-0.1513*vdd*vdd-0.8072*(vin-1.3) : -1.9321+0.6882*vdd+0.0898*vdd*vdd-0.8560*(vin-1.3)}
.nodeset v(xdut.xbq.xsu.c)={range_hi ? -1.9566+1.4830*vdd-0.0675*vdd*vdd-0.3888*(vin-1.3) : -0.8596+0.7586*vdd+0.0610*vdd*vdd-0.3892*(vin-1.3)}
.nodeset v(xdut.xbq.xsu.xcc.1)={range_hi ? -3.9067+1.9612*vdd-0.1340*vdd*vdd-0.7776*(vin-1.3) : -1.7123+0.5123*vdd+0.1230*vdd*vdd-0.7783*(vin-1.3)}
.nodeset v(xdut.xi0.gate_hi)={range_hi ? 1.3573-0.1348*vdd-0.0140*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.c3)={range_hi ? 1.4744-0.2229*vdd+0.0029*vdd*vdd+0.0000*(vin-1.3) : 1.4744-0.2229*vdd+0.0029*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.na)={range_hi ? -0.1060+0.7790*vdd-0.1724*vdd*vdd+0.0000*(vin-1.3) : -0.1060+0.7790*vdd-0.1724*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xls.pa)={range_hi ? -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3) : -1.6533+1.2574*vdd-0.0058*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.ra)={range_hi ? -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3) : -2.0984+1.5922*vdd-0.0912*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xls.vnc)={range_hi ? 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3) : 2.1858+0.2079*vdd-0.1183*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.do)={range_hi ? -0.1555+0.2882*vdd+0.1519*vdd*vdd-0.1329*(vin-1.3) : -0.1918+0.3111*vdd+0.1482*vdd*vdd-0.1369*(vin-1.3)}
.nodeset v(xdut.xpole.go)={range_hi ? -3.5733+2.5386*vdd-0.2332*vdd*vdd+0.0028*(vin-1.3) : -1.3896+1.0968*vdd+0.0226*vdd*vdd+0.0015*(vin-1.3)}
.nodeset v(xdut.xpole.xbuf.hi)={range_hi ? 1.3317-0.0207*vdd+0.0035*vdd*vdd+1.0034*(vin-1.3) : -0.0000+1.0000*vdd-0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xco.s)={range_hi ? -0.3251+0.3983*vdd+0.1153*vdd*vdd-0.1270*(vin-1.3) : -0.3438+0.4099*vdd+0.1134*vdd*vdd-0.1322*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.idle)={range_hi ? 1.3407-0.8549*vdd+0.1932*vdd*vdd+0.9968*(vin-1.3) : 1.6598-1.0631*vdd+0.2291*vdd*vdd+1.0455*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.kd)={range_hi ? 0.3143+0.5161*vdd-0.1261*vdd*vdd-0.0020*(vin-1.3) : 3.6127-2.2979*vdd+0.3668*vdd*vdd+0.0374*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tail)={range_hi ? 2.2907-0.6468*vdd+0.1162*vdd*vdd+0.9994*(vin-1.3) : 28.7175-18.3286*vdd+2.9481*vdd*vdd+0.5724*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.tsrc)={range_hi ? 2.4344-0.7228*vdd+0.1275*vdd*vdd+0.8834*(vin-1.3) : -0.0029+1.0018*vdd-0.0003*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcf.1)={range_hi ? 1.3547-0.8681*vdd+0.1960*vdd*vdd+1.0027*(vin-1.3) : 1.6598-1.0631*vdd+0.2291*vdd*vdd+1.0455*(vin-1.3)}
.nodeset v(xdut.xpole.xk3.xcs.1)={range_hi ? 1.3407-0.8549*vdd+0.1932*vdd*vdd+0.9968*(vin-1.3) : 1.6598-1.0631*vdd+0.2291*vdd*vdd+1.0455*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.g)={range_hi ? 0.1724+0.6185*vdd-0.1356*vdd*vdd+0.2098*(vin-1.3) : -0.2136+0.8642*vdd-0.1778*vdd*vdd+0.2345*(vin-1.3)}
.nodeset v(xdut.xpole.xn3.xcc.1)={range_hi ? 0.1724+0.6185*vdd-0.1356*vdd*vdd+0.2098*(vin-1.3) : -0.2136+0.8642*vdd-0.1778*vdd*vdd+0.2345*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.g)={range_hi ? 0.3223-0.0364*vdd+0.1979*vdd*vdd-0.4732*(vin-1.3) : 0.2570+0.0039*vdd+0.1916*vdd*vdd-0.4927*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.s6)={range_hi ? -0.1068+0.7747*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3) : -0.1071+0.7748*vdd-0.1707*vdd*vdd-0.0015*(vin-1.3)}
.nodeset v(xdut.xpole.xpo.xcc.1)={range_hi ? 0.3223-0.0364*vdd+0.1979*vdd*vdd-0.4732*(vin-1.3) : 0.2570+0.0039*vdd+0.1916*vdd*vdd-0.4927*(vin-1.3)}
.nodeset v(xdut.xpole.xso.c)={range_hi ? -1.9511+1.4799*vdd-0.0670*vdd*vdd-0.3891*(vin-1.3) : -0.9077+0.7886*vdd+0.0563*vdd*vdd-0.4057*(vin-1.3)}
.nodeset v(xdut.xpole.xso.xcc.1)={range_hi ? -3.8967+1.9553*vdd-0.1331*vdd*vdd-0.7785*(vin-1.3) : -1.8092+0.5725*vdd+0.1136*vdd*vdd-0.8115*(vin-1.3)}
.nodeset v(xdut.xservo.bgood_b)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.chd)={range_hi ? -0.9311+1.3410*vdd-0.2747*vdd*vdd-0.0010*(vin-1.3) : -1.2518+1.5583*vdd-0.3155*vdd*vdd-0.0105*(vin-1.3)}
.nodeset v(xdut.xservo.chs)={range_hi ? 0.3079+1.3357*vdd-0.2234*vdd*vdd+0.7348*(vin-1.3) : 0.2298+1.3967*vdd-0.2379*vdd*vdd+0.7593*(vin-1.3)}
.nodeset v(xdut.xservo.cld)={range_hi ? -0.9359+1.3440*vdd-0.2752*vdd*vdd-0.0003*(vin-1.3) : -1.2008+1.5271*vdd-0.3107*vdd*vdd+0.0075*(vin-1.3)}
.nodeset v(xdut.xservo.cls)={range_hi ? 0.3135+1.3322*vdd-0.2229*vdd*vdd+0.7341*(vin-1.3) : 0.1735+1.4316*vdd-0.2434*vdd*vdd+0.7400*(vin-1.3)}
.nodeset v(xdut.xservo.ga)={range_hi ? 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.gb)={range_hi ? 1.2887+0.0071*vdd-0.0011*vdd*vdd+1.0017*(vin-1.3) : 1.4271-0.0783*vdd+0.0122*vdd*vdd+1.0445*(vin-1.3)}
.nodeset v(xdut.xservo.inf)={range_hi ? 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.mld1_1)={range_hi ? -0.9010+1.3184*vdd-0.2763*vdd*vdd-0.0009*(vin-1.3) : -0.3772+0.9973*vdd-0.2316*vdd*vdd-0.0258*(vin-1.3)}
.nodeset v(xdut.xservo.mlo1_1)={range_hi ? -0.9008+1.3182*vdd-0.2763*vdd*vdd-0.0008*(vin-1.3) : -0.3771+0.9971*vdd-0.2316*vdd*vdd-0.0257*(vin-1.3)}
.nodeset v(xdut.xservo.mpa1_1)={range_hi ? 0.2976+1.3518*vdd-0.2315*vdd*vdd+0.7363*(vin-1.3) : 0.6552+1.1342*vdd-0.2016*vdd*vdd+0.7510*(vin-1.3)}
.nodeset v(xdut.xservo.mpa2_1)={range_hi ? 0.2976+1.3518*vdd-0.2315*vdd*vdd+0.7363*(vin-1.3) : 0.6552+1.1342*vdd-0.2016*vdd*vdd+0.7510*(vin-1.3)}
.nodeset v(xdut.xservo.mpb1_1)={range_hi ? 0.2974+1.3520*vdd-0.2315*vdd*vdd+0.7362*(vin-1.3) : 0.6662+1.1272*vdd-0.2004*vdd*vdd+0.7510*(vin-1.3)}
.nodeset v(xdut.xservo.mpb2_1)={range_hi ? 0.2974+1.3520*vdd-0.2315*vdd*vdd+0.7362*(vin-1.3) : 0.6662+1.1272*vdd-0.2004*vdd*vdd+0.7510*(vin-1.3)}
.nodeset v(xdut.xservo.mtt_1)={range_hi ? -0.1753+1.1142*vdd-0.0210*vdd*vdd+0.0000*(vin-1.3) : -0.1106+1.0729*vdd-0.0139*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.norm)={range_hi ? -0.0311+1.0198*vdd-0.0032*vdd*vdd-0.0000*(vin-1.3) : -0.0893+1.0569*vdd-0.0091*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.ohi)={range_hi ? 0.0038-0.0024*vdd+0.0005*vdd*vdd+0.0001*(vin-1.3) : 0.0057-0.0036*vdd+0.0006*vdd*vdd+0.0011*(vin-1.3)}
.nodeset v(xdut.xservo.olo)={range_hi ? 0.0043-0.0027*vdd+0.0005*vdd*vdd+0.0000*(vin-1.3) : 0.0008-0.0006*vdd+0.0002*vdd*vdd-0.0007*(vin-1.3)}
.nodeset v(xdut.xservo.outf)={range_hi ? 1.2887+0.0071*vdd-0.0011*vdd*vdd+1.0017*(vin-1.3) : 1.4270-0.0783*vdd+0.0122*vdd*vdd+1.0445*(vin-1.3)}
.nodeset v(xdut.xservo.ovl)={range_hi ? 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3) : 0.0000-0.0000*vdd+0.0000*vdd*vdd-0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_1)={range_hi ? 1.3002-0.0001*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3003-0.0002*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_2)={range_hi ? 1.3004-0.0003*vdd+0.0000*vdd*vdd+1.0000*(vin-1.3) : 1.3005-0.0003*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.rin_3)={range_hi ? 1.3007-0.0004*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3007-0.0005*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.std)={range_hi ? 0.3673+0.4984*vdd-0.1248*vdd*vdd-0.0181*(vin-1.3) : -0.1456+0.8274*vdd-0.1818*vdd*vdd-0.0360*(vin-1.3)}
.nodeset v(xdut.xservo.stdi)={range_hi ? 1.4982-0.1564*vdd+0.0293*vdd*vdd+1.0313*(vin-1.3) : 3.4749-0.6041*vdd+0.0700*vdd*vdd+0.9028*(vin-1.3)}
.nodeset v(xdut.xservo.stdr)={range_hi ? 0.3687+0.4975*vdd-0.1246*vdd*vdd-0.0181*(vin-1.3) : 3.4749-0.6041*vdd+0.0700*vdd*vdd+0.9028*(vin-1.3)}
.nodeset v(xdut.xservo.sts)={range_hi ? 3.4866-0.6071*vdd+0.0679*vdd*vdd+0.9630*(vin-1.3) : 3.4749-0.6041*vdd+0.0700*vdd*vdd+0.9028*(vin-1.3)}
.nodeset v(xdut.xservo.tcb)={range_hi ? -0.9823+1.3729*vdd-0.2870*vdd*vdd-0.0009*(vin-1.3) : -0.4552+1.0499*vdd-0.2420*vdd*vdd-0.0258*(vin-1.3)}
.nodeset v(xdut.xservo.tcd)={range_hi ? -2.2924+3.1514*vdd-0.6545*vdd*vdd-0.0021*(vin-1.3) : -1.2417+2.5137*vdd-0.5678*vdd*vdd-0.0579*(vin-1.3)}
.nodeset v(xdut.xservo.tcs)={range_hi ? 0.3283+1.3291*vdd-0.2258*vdd*vdd+0.7362*(vin-1.3) : 0.5764+1.1812*vdd-0.2069*vdd*vdd+0.7510*(vin-1.3)}
.nodeset v(xdut.xservo.tcx)={range_hi ? -0.0087+1.0055*vdd-0.0009*vdd*vdd+0.0000*(vin-1.3) : -0.0258+1.0164*vdd-0.0026*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.vint)={range_hi ? 0.7736+0.4033*vdd-0.0742*vdd*vdd+0.9277*(vin-1.3) : 0.0852+0.8725*vdd-0.1534*vdd*vdd+0.8124*(vin-1.3)}
.nodeset v(xdut.xservo.xcin.1)={range_hi ? 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3) : 1.3009-0.0006*vdd+0.0001*vdd*vdd+1.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xcint.1)={range_hi ? 0.7736+0.4033*vdd-0.0742*vdd*vdd+0.9277*(vin-1.3) : 0.0852+0.8725*vdd-0.1534*vdd*vdd+0.8124*(vin-1.3)}
.nodeset v(xdut.xservo.xrin1.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin2.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin3.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrin4.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}
.nodeset v(xdut.xservo.xrout.dt)={range_hi ? 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3) : 0.0000+0.0000*vdd+0.0000*vdd*vdd+0.0000*(vin-1.3)}

* The power-on clear at rest in both tops of the closed decks (xa0, xa1): the top bench's rest
* (benches/poweron_rest.inc) with each top's instance and clear net, made by sed from that file.
.nodeset v(xa0.xpor_b1)={0.132*vdd} v(xa0.xpor_d1)={0.023*vdd} v(xa0.xpor_db1)={0.110*vdd}
+ v(xa0.xpor_deep)={0.000*vdd} v(xa0.xpor_deepb)={1.000*vdd} v(xa0.xpor_disable)={1.000*vdd}
+ v(xa0.xpor_dr1)={0.000*vdd} v(xa0.xpor_drive)={1.000*vdd} v(xa0.xpor_e1)={0.000*vdd}
+ v(xa0.xpor_e2)={0.000*vdd} v(xa0.xpor_enable)={0.000*vdd} v(xa0.xpor_f1)={0.058*vdd}
+ v(xa0.xpor_f2)={0.000*vdd} v(xa0.xpor_fall)={0.000*vdd} v(xa0.xpor_fallb)={0.997*vdd}
+ v(xa0.xpor_g1)={0.210*vdd} v(xa0.xpor_hyst)={0.144*vdd} v(xa0.xpor_k1)={0.000*vdd}
+ v(xa0.xpor_k2)={0.000*vdd} v(xa0.xpor_k3)={0.000*vdd} v(xa0.xpor_k4)={0.027*vdd}
+ v(xa0.xpor_mirror)={0.999*vdd} v(xa0.xpor_ok)={0.000*vdd} v(xa0.xpor_p1)={0.000*vdd}
+ v(xa0.xpor_p2)={0.000*vdd} v(xa0.xpor_p3)={0.000*vdd} v(xa0.xpor_peak)={0.975*vdd}
+ v(xa0.xpor_peakgate)={0.982*vdd} v(xa0.xpor_r0)={0.908*vdd} v(xa0.xpor_r1)={0.911*vdd}
+ v(xa0.xpor_r2)={0.023*vdd} v(xa0.xpor_r3)={0.138*vdd} v(xa0.xpor_refresh)={0.000*vdd}
+ v(xa0.xpor_refreshb)={0.999*vdd} v(xa0.xpor_released)={0.999*vdd} v(xa0.xpor_sense)={0.000*vdd}
+ v(xa0.xpor_senseb)={1.000*vdd} v(xa0.xpor_sharp)={0.001*vdd} v(xa0.xpor_sink)={0.013*vdd}
+ v(xa0.xpor_state)={0.000*vdd} v(xa0.xpor_t0)={0.000*vdd} v(xa0.xpor_t1)={0.000*vdd}
+ v(xa0.xpor_t2)={0.000*vdd} v(clear0)={0.000*vdd}
.nodeset v(xa1.xpor_b1)={0.132*vdd} v(xa1.xpor_d1)={0.023*vdd} v(xa1.xpor_db1)={0.110*vdd}
+ v(xa1.xpor_deep)={0.000*vdd} v(xa1.xpor_deepb)={1.000*vdd} v(xa1.xpor_disable)={1.000*vdd}
+ v(xa1.xpor_dr1)={0.000*vdd} v(xa1.xpor_drive)={1.000*vdd} v(xa1.xpor_e1)={0.000*vdd}
+ v(xa1.xpor_e2)={0.000*vdd} v(xa1.xpor_enable)={0.000*vdd} v(xa1.xpor_f1)={0.058*vdd}
+ v(xa1.xpor_f2)={0.000*vdd} v(xa1.xpor_fall)={0.000*vdd} v(xa1.xpor_fallb)={0.997*vdd}
+ v(xa1.xpor_g1)={0.210*vdd} v(xa1.xpor_hyst)={0.144*vdd} v(xa1.xpor_k1)={0.000*vdd}
+ v(xa1.xpor_k2)={0.000*vdd} v(xa1.xpor_k3)={0.000*vdd} v(xa1.xpor_k4)={0.027*vdd}
+ v(xa1.xpor_mirror)={0.999*vdd} v(xa1.xpor_ok)={0.000*vdd} v(xa1.xpor_p1)={0.000*vdd}
+ v(xa1.xpor_p2)={0.000*vdd} v(xa1.xpor_p3)={0.000*vdd} v(xa1.xpor_peak)={0.975*vdd}
+ v(xa1.xpor_peakgate)={0.982*vdd} v(xa1.xpor_r0)={0.908*vdd} v(xa1.xpor_r1)={0.911*vdd}
+ v(xa1.xpor_r2)={0.023*vdd} v(xa1.xpor_r3)={0.138*vdd} v(xa1.xpor_refresh)={0.000*vdd}
+ v(xa1.xpor_refreshb)={0.999*vdd} v(xa1.xpor_released)={0.999*vdd} v(xa1.xpor_sense)={0.000*vdd}
+ v(xa1.xpor_senseb)={1.000*vdd} v(xa1.xpor_sharp)={0.001*vdd} v(xa1.xpor_sink)={0.013*vdd}
+ v(xa1.xpor_state)={0.000*vdd} v(xa1.xpor_t0)={0.000*vdd} v(xa1.xpor_t1)={0.000*vdd}
+ v(xa1.xpor_t2)={0.000*vdd} v(clear1)={0.000*vdd}

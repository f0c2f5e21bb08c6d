* The power-on clear at rest in the analog top's extraction, as fractions of vdd: the op of the
* top at tt (top bench), clipped to the rails. A start for the op of decks that hold the top at
* full supply, whose clear has little but leakage at its held nodes.
.nodeset v(xa.xpor_b1)={0.132*vdd} v(xa.xpor_d1)={0.023*vdd} v(xa.xpor_db1)={0.110*vdd}
+ v(xa.xpor_deep)={0.000*vdd} v(xa.xpor_deepb)={1.000*vdd} v(xa.xpor_disable)={1.000*vdd}
+ v(xa.xpor_dr1)={0.000*vdd} v(xa.xpor_drive)={1.000*vdd} v(xa.xpor_e1)={0.000*vdd}
+ v(xa.xpor_e2)={0.000*vdd} v(xa.xpor_enable)={0.000*vdd} v(xa.xpor_f1)={0.058*vdd}
+ v(xa.xpor_f2)={0.000*vdd} v(xa.xpor_fall)={0.000*vdd} v(xa.xpor_fallb)={0.997*vdd}
+ v(xa.xpor_g1)={0.210*vdd} v(xa.xpor_hyst)={0.144*vdd} v(xa.xpor_k1)={0.000*vdd}
+ v(xa.xpor_k2)={0.000*vdd} v(xa.xpor_k3)={0.000*vdd} v(xa.xpor_k4)={0.027*vdd}
+ v(xa.xpor_mirror)={0.999*vdd} v(xa.xpor_ok)={0.000*vdd} v(xa.xpor_p1)={0.000*vdd}
+ v(xa.xpor_p2)={0.000*vdd} v(xa.xpor_p3)={0.000*vdd} v(xa.xpor_peak)={0.975*vdd}
+ v(xa.xpor_peakgate)={0.982*vdd} v(xa.xpor_r0)={0.908*vdd} v(xa.xpor_r1)={0.911*vdd}
+ v(xa.xpor_r2)={0.023*vdd} v(xa.xpor_r3)={0.138*vdd} v(xa.xpor_refresh)={0.000*vdd}
+ v(xa.xpor_refreshb)={0.999*vdd} v(xa.xpor_released)={0.999*vdd} v(xa.xpor_sense)={0.000*vdd}
+ v(xa.xpor_senseb)={1.000*vdd} v(xa.xpor_sharp)={0.001*vdd} v(xa.xpor_sink)={0.013*vdd}
+ v(xa.xpor_state)={0.000*vdd} v(xa.xpor_t0)={0.000*vdd} v(xa.xpor_t1)={0.000*vdd}
+ v(xa.xpor_t2)={0.000*vdd} v(clear)={0.000*vdd}

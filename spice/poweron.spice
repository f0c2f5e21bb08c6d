* poweron

.subckt poweron vdd vss clear

* TIMER
* tm starts at vss and charges through a long PMOS held on. Once tm is up no channel current
* flows, and the gate's tunnelling current is the block's largest leak (about 2 nA at ff_hot).
* Nothing but the supply's fall discharges tm: a supply that dips and returns within
* microseconds gets a shorter clear or none.
XPC tm vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 $ narrowest, long: about 0.15 uA, little gate area
XCT tm vss cap_cmim w=6u l=6u $ 54 fF beside the PMOS gate, release near 0.35 us at tt

* OUTPUT, THREE INVERTERS
* At rest tm is high, ta low, tb high and clear low. Each device off at rest is sized for its
* leak (the NMOS short, the PMOS long), each one on for a small gate.
XIP1 ta tm vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ long, weak: little current on tm's slow ramp
XIN1 ta tm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ on at rest: small gate
XIP2 tb ta vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ on at rest: small gate
XIN2 tb ta vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ off at rest: short leaks least
XIP3 clear tb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ off at rest: long leaks least
XIN3 clear tb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the release edge, a few ns into 30 fF

.ends poweron

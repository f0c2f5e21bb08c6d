* Test cells of the margin tool: a two-level hierarchy of kit MOS devices.
* Sizes give currents and voltages whose margins are easy to check by hand; they are
* no part of the channel.
.subckt nmirror in out vss
XM1 in in vss vss sg13_lv_nmos w=2u l=2u ng=1   ; diode: Vgs = Vds, so Vds - Vdsat > 0 always
XM2 out in vss vss
+ sg13_lv_nmos w = 2u l = 2u ng=1               $ 1:1 copy of XM1's current
.ends nmirror
* Upper-case on purpose: names are case-insensitive.
.SUBCKT PLOAD vdd in out
XM3 in in vdd vdd sg13_lv_pmos w=4u l=2u ng=1   ; diode of the PMOS mirror, twice W for |Vgs| near the NMOS
XM4 out in vdd vdd SG13_LV_PMOS w={2*2u} l=2u ng=1 ; 1:1 copy into the stage output
.ENDS
.subckt stage vdd vss iref out params: k=1
xn iref mid vss nmirror
xp vdd mid out pload
XM5 out out vss vss sg13_lv_nmos w=2u l=2u ng=1 ; diode load: takes XM4's copy
.ends stage
* Never instantiated: its device must not be printed.
.subckt unused a b
XM9 a b 0 0 sg13_lv_nmos w=1u l=1u ng=1
.ends

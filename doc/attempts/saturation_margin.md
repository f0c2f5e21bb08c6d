# Attempts at the saturation_margin row (project's own row: margins.sat_margin_mv >= 0 mV)

The margins bench prints Vds − Vdsat (PSP's vdss) of every MOS of the closed channel at zero
input and mid code; the row takes the least over the devices meant to be saturated: the OTA and
the bias cell, less the DAC's switches, their drivers and the cal unit.

| # | change | worst devices, Vds − Vdsat | run |
|---|---|---|---|
| 1 | first cut: low-voltage cascode mirror load (bottoms 6/3 µm), self-cascode bias mirror | tt: xota.xm4b −7.6, xota.xm3b −4.1 mV; ss_cold: xbias.xnb2 −11.1, xbias.xnb0 −6.5 mV; ff_hot: −76.9 mV (xota.xm4t) | margins, tt and ss_cold: `signoff sim signoff/astartrim.toml margins --corner tt` |
| 2 | mirror bottoms 8/4 to 10/5 µm, wider cascode tops, vcn diode length 17 to 18 µm | bottoms at +9 to +40 mV; W/L 2 bottoms only +9 mV at ff_hot | margins in the OTA block's development configuration |
| 3 | bottoms 8/5 µm, XM4T 64/1 µm, bias tops 64 µm: the design now in the spice files | every bottom device ≥ +22 mV at every corner; left: xota.xm4t (the diode side's cascode) −23.5 (tt), −65.9 (ss_hot), −115.9 mV (ff_hot); xbias.xnt0 (the diode-connected top of the bias input) +2.6 (tt), −33.2 (ss_hot), −100.8 mV (ff_hot) | margins at each corner, as above |

Why the two are left: xm4t, the cascode on the mirror's diode side, could be saturated at ff_hot
only with the bottoms at W/L about 1/8, whose Vdsat of 0.34 V raises X's floor to about 0.49 V,
above the input device's ceiling of 0.46 V: the dc_gain row would fail instead. On the diode
side it only sets the bottom's drain voltage; X's side (xm3t) stays saturated, so the gain is
kept, and the mirror's imbalance is a systematic offset that the trim removes. xnt0 is
diode-connected (Vds = Vgs) in weak inversion, where PSP's Vdsat comes out above its Vgs when hot;
a try with NB0/NB1 1/16 µm and NT0 32 µm gave +32 mV at tt but still −75 mV at ff_hot, and
doubled the vbd branch. After three recorded attempts the row stays pending with its figure.

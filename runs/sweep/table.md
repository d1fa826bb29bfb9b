# Cc and Rs sweep

Run on 2026-12-20 with `python3 -m batwire.sweep`, 16 points in 7.4 CPU minutes, schematic, typical corner (tt, 1.80 V, 25 C).

Each point is one transient of the pair: a kit inverter into tx_driver, the channel (rscale=1, cscale=1) with both neighbours held low by their own drivers, rx_tia with a parked tx_driver on its pad, a parked rx_tia on the driver's pad, and rx_ref. The outputs carry 140 fF each, the gates of two sense amplifiers.

- Cc is the MIM capacitor (w = l = side) at the typical 2.0 fF/um2 and 0.19 fF/um of perimeter.
- Rs is the nfet_01v8_lvt resistor (l = 0.5 um, gate at vdd), given as the line level over its current with its source grounded, which is the triode resistance that carries a long run of zeros. The line level is that of an idle rx_tia.
- The bandwidth is taken from the two long-run steps of the driver input (din) to the TIA output. The spectrum of the output's derivative is divided by that of the input's, normalised to its DC value, and the first frequency below -3 dB is given. The worse of the rising and falling steps is the one that counts. A value of "> 5" never falls below -3 dB under 5 GHz.
- The eye height is ref minus out (a one drives out below ref) over one PRBS7 period at 2 Gb/s after a settling period, at the best sampling phase. The long-run swing and the offset of ref from the midpoint of the long-run levels are taken after 40 identical bits.
- The chosen pair has the most bandwidth among the pairs whose eye lies within 150 to 250 mV at this corner, which leaves room for the 80 mV needed at the slow corner.

| Rs w (um) | Rs (ohm) | Cc side (um) | Cc (fF) | BW rise (GHz) | BW fall (GHz) | Eye (mV) | Long-run swing (mV) | ref offset (mV) | |
|---|---|---|---|---|---|---|---|---|---|
| 2.5 | 1318 | 6.0 | 77 | 4.09 | 3.20 | 148 | 148 | 10.4 |  |
| 2.5 | 1318 | 9.0 | 169 | 4.95 | 4.41 | 148 | 148 | 10.4 |  |
| 2.5 | 1318 | 12.0 | 297 | 4.71 | 4.16 | 148 | 148 | 10.4 |  |
| 2.5 | 1318 | 15.0 | 461 | 4.60 | 4.07 | 148 | 148 | 10.4 |  |
| 3.0 | 1092 | 6.0 | 77 | 3.49 | 2.52 | 174 | 174 | 12.1 |  |
| 3.0 | 1092 | 9.0 | 169 | 4.57 | 3.96 | 174 | 174 | 12.1 | chosen |
| 3.0 | 1092 | 12.0 | 297 | 4.42 | 3.84 | 174 | 174 | 12.1 |  |
| 3.0 | 1092 | 15.0 | 461 | 4.28 | 3.70 | 174 | 174 | 12.1 |  |
| 3.5 | 934 | 6.0 | 77 | 3.00 | 2.01 | 189 | 198 | 14.3 |  |
| 3.5 | 934 | 9.0 | 169 | 4.25 | 3.56 | 198 | 198 | 14.3 |  |
| 3.5 | 934 | 12.0 | 297 | 4.19 | 3.57 | 198 | 198 | 14.3 |  |
| 3.5 | 934 | 15.0 | 461 | 4.03 | 3.41 | 198 | 198 | 14.3 |  |
| 4.0 | 815 | 6.0 | 77 | 2.59 | 1.66 | 203 | 221 | 16.4 |  |
| 4.0 | 815 | 9.0 | 169 | 3.97 | 3.20 | 221 | 221 | 16.4 |  |
| 4.0 | 815 | 12.0 | 297 | 3.99 | 3.34 | 221 | 221 | 16.4 |  |
| 4.0 | 815 | 15.0 | 461 | 3.84 | 3.18 | 221 | 221 | 16.4 |  |

The chosen pair is Rs w = 3.0 um (about 1092 ohm) with Cc side = 9.0 um (about 169 fF).

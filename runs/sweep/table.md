# Cc and Rs sweep

Run on 2026-12-20 with `python3 -m batwire.sweep`, 16 points in 11.1 CPU minutes, schematic, typical corner (tt, 1.80 V, 25 C).

Each point is one transient of the pair: a kit inverter into tx_driver, the channel (rscale=1, cscale=1) with both neighbours held low by their own drivers, rx_tia with a parked tx_driver on its pad, a parked rx_tia on the driver's pad, and rx_ref. The outputs carry 140 fF each, the gates of two sense amplifiers.

- Cc is the MIM capacitor (w = l = side) at the typical 2.0 fF/um2 and 0.19 fF/um of perimeter.
- Rs is the nfet_01v8_lvt resistor (l = 0.5 um, gate at vdd), given as the line level over its current with its source grounded, which is the triode resistance that carries a long run of zeros. The line level is that of an idle rx_tia.
- The bandwidth is taken from the two long-run steps of the driver input (din) to the TIA output. The spectrum of the output's derivative is divided by that of the input's, normalised to its DC value, and the first frequency below -3 dB is given. The worse of the rising and falling steps is the one that counts. A value of "> 5" never falls below -3 dB under 5 GHz.
- The eye height is ref minus out (a one drives out below ref) over one PRBS7 period at 2 Gb/s after a settling period, at the best sampling phase. The long-run swing and the offset of ref from the midpoint of the long-run levels are taken after 40 identical bits.
- The chosen pair has the most bandwidth among the pairs whose eye lies within 150 to 250 mV at this corner, which leaves room for the 80 mV needed at the slow corner.

| Rs w (um) | Rs (ohm) | Cc side (um) | Cc (fF) | BW rise (GHz) | BW fall (GHz) | Eye (mV) | Long-run swing (mV) | ref offset (mV) | |
|---|---|---|---|---|---|---|---|---|---|
| 2.5 | 1270 | 6.0 | 77 | 3.82 | 2.26 | 128 | 131 | 7.6 |  |
| 2.5 | 1270 | 9.0 | 169 | > 5 | 3.49 | 131 | 131 | 7.6 |  |
| 2.5 | 1270 | 12.0 | 297 | 4.81 | 3.21 | 131 | 131 | 7.6 |  |
| 2.5 | 1270 | 15.0 | 461 | 4.61 | 2.90 | 131 | 131 | 7.6 |  |
| 3.0 | 1052 | 6.0 | 77 | 3.09 | 1.46 | 141 | 159 | 6.6 |  |
| 3.0 | 1052 | 9.0 | 169 | 4.58 | 2.93 | 159 | 159 | 6.6 | chosen |
| 3.0 | 1052 | 12.0 | 297 | 4.49 | 2.86 | 159 | 159 | 6.6 |  |
| 3.0 | 1052 | 15.0 | 461 | 4.22 | 2.62 | 159 | 159 | 6.6 |  |
| 3.5 | 900 | 6.0 | 77 | 2.52 | 0.98 | 151 | 190 | 4.3 |  |
| 3.5 | 900 | 9.0 | 169 | 4.16 | 2.40 | 190 | 190 | 4.3 |  |
| 3.5 | 900 | 12.0 | 297 | 4.21 | 2.53 | 190 | 190 | 4.3 |  |
| 3.5 | 900 | 15.0 | 461 | 3.95 | 2.37 | 190 | 190 | 4.3 |  |
| 4.0 | 786 | 6.0 | 77 | 2.12 | 0.73 | 155 | 226 | -0.8 |  |
| 4.0 | 786 | 9.0 | 169 | 3.78 | 1.88 | 225 | 226 | -0.8 |  |
| 4.0 | 786 | 12.0 | 297 | 3.96 | 2.21 | 226 | 226 | -0.8 |  |
| 4.0 | 786 | 15.0 | 461 | 3.74 | 2.13 | 226 | 226 | -0.8 |  |

The chosen pair is Rs w = 3.0 um (about 1052 ohm) with Cc side = 9.0 um (about 169 fF).

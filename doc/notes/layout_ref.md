# rx_ref layout notes

rx_ref is drawn by the RX_REF section of layout/rx_frontend.tcl with the script's common procedures, on the TIA core's floorplan: an NMOS row on the vss rail, a PMOS row under the vdd rail, one gate channel between them, m2 straps over the devices and m3 jumpers between rows. The cell is 21.82 by 22.55 um (492 um²).

## Placement

| Row | Left to right |
|---|---|
| PMOS | xenp, xhead with xdegen above it, xp, xp2, xhiout |
| NMOS | xenn, xrf, xfb, xpark, xn, the two stacks, xloout |
| Channel, from the NMOS row up | en, sum, then enb, vss and vdd on one level |

- The sixteen lvt stack devices are one generator device with sixteen fingers of 3 / 0.5 um whose strips are left apart, so it extracts as sixteen devices in series. The middle strip is sum, the left end hitop and the right end lobottom, so the upper stack (xhi0 to xhi7) and the lower stack (xlo0 to xlo7) are mirror images about sum.
- xn (three fingers of 4.67 um) sits below the left end of xp, where one m3 jumper joins the ref straps of both rows. xrf stands 3.7 um from xp's first gate, beyond the 3 um within which Magic's GDS input reads a PMOS gate near a diffusion-resistor marker as standard-threshold (see the TIA core's notes).
- xfb's gate and the stacks' take en from the channel, xhiout's gate takes vss and xloout's takes vdd through m3 jumpers from the channel to the rails.
- xdegen's upper head has an m2 tab to the vdd rail, and its lower head meets xhead's degen strips on an m2 bus above xhead. top runs on an m2 bus over the lower part of xhead, xp and xp2.

## Pins

| Net | Layer | Place |
|---|---|---|
| en | m2 | left edge, on the en line (y 9.82 um) |
| ref | m2 | left edge, on the ref strap over the NMOS row (y 9.0 um) |
| vss | m2 | bottom rail, y 0 to 0.9 um, whole width |
| vdd | m2 | top rail, y 21.65 to 22.25 um, whole width |

## MIM capacitor

xcref is the generator's 7 x 7 um cap_mim_m3_1. It stands beside the PMOS row above the stacks, where no m3 jumper comes within 1.34 um of its capm, and its bottom plate keeps 0.47 um from the vdd jumper at its right. The top plate (m4) reaches down to a via3 on the ref jumper between xn and xp. The bottom plate runs down on its own m3 to the vss rail.

## Results

The checks were run on the same scratch configuration as the TIA core's (kind analog, spice/rx_ref.sp).

| Check | Result |
|---|---|
| LVS (Magic and netgen) | match |
| DRC, KLayout deck and Magic full rules | 0 errors |
| Area | 492.0 um², against 1127.5 um² for the drawing with a six-track channel and a ring around every device |
| Wiring (rx_ref.wiring_fF) | 77.9 fF, against 110.2 fF |

The sum of each net's wiring capacitors in the extracted netlist of the cell alone (batwire.wiring):

| Net | Channel drawing (fF) | This drawing (fF) |
|---|---|---|
| ref | 25.11 | 17.53 |
| sum | 16.97 | 9.33 |
| top | 15.73 | 14.63 |
| degen | 8.79 | 8.45 |
| fbmid | 2.55 | 2.29 |
| hitop, lobottom | 3.57, 1.59 | 2.69, 1.01 |
| hi1 to hi7, lo1 to lo7 | 0.86 to 0.87 | 0.83 to 0.92 |
| en, enb | 19.44, 12.98 | 10.78, 4.12 |
| vdd, vss | 39.00, 62.72 | 29.26, 43.67 |

The stacks' inner nodes carry up to 0.06 fF more than before. Every other net is lighter.

The ref shift of the extracted block against the schematic (+7.5 mV at tt, +22.8 mV at ss and -8.4 mV at ff, traced to xn's three single fingers against the schematic's nf = 3) was measured on the channel drawing. xn is still drawn as three single fingers, and the operating point has not been run again on this drawing.

## Failures met

- **met3.3d and m3.3cd at the MIM.** The bottom plate is m3 wider than 3 um, which needs 0.4 um to other m3, and it stood 0.375 um from the vdd jumper. The capacitor's box now starts 9.5 um left of the jumper's centre line.
- **Devices landed 0.055 um off their computed terminals (channel drawing).** With a guard ring, Magic's box of a generated NMOS or resistor is 0.055 um larger on every side than its drawn shapes. Without a ring, as now, the box of both resistors is exactly their drawn poly or diffusion, and the common procedures place the FETs from the generator's own offsets.
- **Spare gate contacts broke the m1 area rule (channel drawing).** Each of the generator's gate contacts alone is under 0.083 um² of m1. The common FET procedure draws no gate m1 and merges the heads of a multi-finger gate with a poly and li bar.
- **The same box offset as the TIA core.** With the vss rail at 0.3 to 0.9 um, Magic's box of the cell began at 0.3 um. The rail now reaches down to y = 0, as in the TIA core.

# Sense-amplifier offset after trim, mismatch samples

`python3 -m batwire.satrimrun` ran `signoff sim signoff/batwire.toml satrim --corner tt_25C_1v80 --samples 100` on commit d802f29 and wrote table.md from each sample's command log. rx_frontend was simulated from its extracted, so every figure here is from the extracted with the kit's mismatch models at the typical corner.

Each sample holds rx_frontend in calibration, runs the logic's binary search of both trims on the transistors, then bisects the pad level that flips each sense amplifier with `cal` low. The residual is v(xfe.ref) - v(xfe.tia) at the flip, averaged over both signs of the decision before it. The duty-cycle errors are the settled values at the SA clock pins, with the strobe path at delay code 32.

signoff printed: Not a sign-off. Schematic of mux2, tx_driver, rx_tia, rx_tia_core, rx_ref and 4 more; runs in build/satrimrun/spec

3 samples failed to run and 0 missed the limit or failed calibration.

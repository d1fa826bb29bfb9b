# Sense-amplifier offset after trim, mismatch samples

`python3 -m batwire.satrimrun` ran `signoff sim build/scratch/satrim.toml satrim --corner tt_25C_1v80 --samples 3` on commit f837dc6 and wrote table.md from each sample's command log. rx_frontend was simulated from its schematic, so every figure here is from the schematic with the kit's mismatch models at the typical corner.

Each sample holds rx_frontend in calibration, runs the logic's binary search of both trims on the transistors, then bisects the pad level that flips each sense amplifier with `cal` low. The residual is v(xfe.ref_sense) - v(xfe.tia_sense) at the flip, averaged over both signs of the decision before it. The duty-cycle errors are at the SA clock pins, with the strobe path at delay code 32.

signoff printed: Not a sign-off. Schematic of mux2, tx_driver, rx_tia, rx_tia_core, rx_ref and 6 more; runs in build/satrimrun/spec

build/scratch/satrim.toml is a scratch configuration that is not committed, not the project's signoff/batwire.toml.

0 samples failed to run and 1 missed the limit or failed calibration.

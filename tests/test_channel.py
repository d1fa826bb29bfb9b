import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from batwire import channel

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_DECK = ROOT / "spice" / "channel.sp"

DECK = """channel s21 against the ABCD product
.include {channel}
vsource source 0 dc 0 ac 1
rsource source tx 50
rload rx 0 50
xchannel tx rx 0 0 0 0 channel rscale={rscale} cscale={cscale}
.temp {temperature}
.control
ac {sweep}
let re = real(v(rx))
let im = imag(v(rx))
wrdata s21.txt re im
.endc
.end
"""


def spice_s21(folder, rscale=1.0, cscale=1.0, temperature=25.0, sweep="dec 20 10meg 5g"):
    """Run the channel in ngspice and return (frequencies, S21)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "s21.sp").write_text(DECK.format(channel=CHANNEL_DECK, rscale=rscale, cscale=cscale,
                                               temperature=temperature, sweep=sweep))
    result = subprocess.run([ngspice, "-b", "s21.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    output = folder / "s21.txt"
    if result.returncode != 0 or not output.exists():
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")

    data = np.loadtxt(output, ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        pytest.fail(f"unexpected ngspice output of shape {data.shape}")
    return data[:, 0], 2 * (data[:, 1] + 1j * data[:, 3])


def loss_db(values):
    return -20 * np.log10(np.abs(values))


# LADDER AGAINST NGSPICE
@pytest.mark.parametrize("rscale, cscale, temperature", [(1.0, 1.0, 25.0), (1.1, 1.1, 105.0),
                                                         (0.9, 0.9, -10.0)])
def test_spice_matches_abcd(tmp_path, rscale, cscale, temperature):
    frequencies, spice = spice_s21(tmp_path, rscale, cscale, temperature)
    assert frequencies[0] == pytest.approx(10e6)
    assert frequencies[-1] == pytest.approx(5e9)
    assert len(frequencies) > 50

    model = channel.s21(frequencies, rscale=rscale, cscale=cscale, temperature=temperature)
    assert np.max(np.abs(loss_db(spice) - loss_db(model))) < 0.05


def test_spice_loss_at_fit_frequency(tmp_path):
    frequencies, spice = spice_s21(tmp_path, sweep="lin 1 1g 1g")
    assert frequencies[0] == pytest.approx(1e9)
    assert loss_db(spice[0]) == pytest.approx(2.5, abs=0.02)


# FIT
def test_fit_reaches_target():
    fitted = channel.fit_interposer_resistance()
    assert channel.insertion_loss_db(interposer_r_per_mm=fitted) == pytest.approx(2.5, abs=1e-6)


def test_typed_value_is_the_fit():
    fitted = channel.fit_interposer_resistance()
    assert channel.INTERPOSER_R_PER_MM == pytest.approx(fitted, abs=0.01)
    assert channel.insertion_loss_db() == pytest.approx(2.5, abs=0.02)
    assert f"rint_mm={channel.INTERPOSER_R_PER_MM:.2f}" in CHANNEL_DECK.read_text()


def test_route_resistance_near_30_ohm():
    assert 20 < channel.route_resistance() < 35


# SCALES AND TEMPERATURE
def test_rscale_raises_loss(tmp_path):
    nominal = channel.insertion_loss_db()
    assert channel.insertion_loss_db(rscale=1.1) > nominal + 0.1

    frequencies, spice = spice_s21(tmp_path, rscale=1.1, sweep="lin 1 1g 1g")
    assert loss_db(spice[0]) > 2.6


def test_heat_raises_loss():
    assert channel.insertion_loss_db(temperature=105.0) > channel.insertion_loss_db() + 0.3
    assert channel.insertion_loss_db(temperature=-10.0) < channel.insertion_loss_db() - 0.1


def test_direct_current_is_divider():
    total = channel.route_resistance()
    expected = 2 * channel.PORT_OHMS / (2 * channel.PORT_OHMS + total)
    assert abs(channel.s21([1.0])[0]) == pytest.approx(expected, rel=1e-6)


def test_fit_rejects_unreachable_target():
    with pytest.raises(ValueError):
        channel.fit_interposer_resistance(target_db=0.1)

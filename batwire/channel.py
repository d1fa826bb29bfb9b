import numpy as np
from scipy.optimize import brentq

# ON-DIE ROUTE
DIE_LENGTH_MM = 1.0
DIE_SECTIONS = 2
DIE_R_PER_MM = 7.0            # met5, 4 um wide at 0.0285 ohm/sq
DIE_C_PER_MM = 0.2e-12
DIE_TC = 3.5e-3               # kit met5 tc1

# INTERPOSER ROUTE
INTERPOSER_LENGTH_MM = 4.0
INTERPOSER_SECTIONS = 8
INTERPOSER_C_PER_MM = 0.2e-12  # 2 um line over 1 um of oxide, with neighbours
INTERPOSER_TC = 3.93e-3       # copper, as the kit's RDL

# Rounded from fit_interposer_resistance() and typed into spice/channel.sp.
INTERPOSER_R_PER_MM = 3.17

# PADS AND COUPLING
BUMP_C = 150e-15
COUPLING = 0.15               # of the route's own ground capacitance, to each neighbour

# FIT TARGET
PORT_OHMS = 50.0
FIT_FREQUENCY = 1e9
FIT_LOSS_DB = 2.5

CORNERS = (("tt 25 C", 1.0, 1.0, 25.0), ("ss 105 C", 1.1, 1.1, 105.0), ("ff -10 C", 0.9, 0.9, -10.0))

CONDUCTORS = 3                # neighbour 1, victim, neighbour 2
VICTIM = 1


def ladder(interposer_r_per_mm=INTERPOSER_R_PER_MM, rscale=1.0, cscale=1.0, temperature=25.0):
    """Steps from tx to rx, each ("series", ohms) or ("shunt", ground farads, coupling farads)."""
    def segment(length, sections, r_per_mm, c_per_mm, tc):
        resistance = r_per_mm * length / sections * rscale * (1 + tc * (temperature - 25))
        half_cap = c_per_mm * length / sections * cscale / 2
        steps = []
        for _ in range(sections):
            steps.append(("shunt", half_cap, COUPLING * half_cap))
            steps.append(("series", resistance))
            steps.append(("shunt", half_cap, COUPLING * half_cap))
        return steps

    die = segment(DIE_LENGTH_MM, DIE_SECTIONS, DIE_R_PER_MM, DIE_C_PER_MM, DIE_TC)
    interposer = segment(INTERPOSER_LENGTH_MM, INTERPOSER_SECTIONS, interposer_r_per_mm,
                         INTERPOSER_C_PER_MM, INTERPOSER_TC)
    bump = [("shunt", BUMP_C * cscale, 0.0)]
    return die + bump + interposer + bump + die


def abcd(frequencies, steps):
    """Return the 6x6 ABCD matrix of the three coupled lines at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    omega = 2 * np.pi * frequencies
    n = CONDUCTORS
    identity = np.eye(n)
    total = np.broadcast_to(np.eye(2 * n, dtype=complex), (len(frequencies), 2 * n, 2 * n)).copy()
    for step in steps:
        element = np.broadcast_to(np.eye(2 * n, dtype=complex), total.shape).copy()
        if step[0] == "series":
            element[:, :n, n:] = step[1] * identity
        else:
            ground, coupling = step[1], step[2]
            capacitance = np.diag([ground + coupling, ground + 2 * coupling, ground + coupling])
            capacitance[0, 1] = capacitance[1, 0] = -coupling
            capacitance[1, 2] = capacitance[2, 1] = -coupling
            element[:, n:, :n] = 1j * omega[:, None, None] * capacitance
        total = total @ element
    return total


def s21(frequencies, interposer_r_per_mm=INTERPOSER_R_PER_MM, rscale=1.0, cscale=1.0, temperature=25.0):
    """Victim S21 between 50-ohm ports with the neighbours' four ends grounded."""
    matrix = abcd(frequencies, ladder(interposer_r_per_mm, rscale, cscale, temperature))
    n = CONDUCTORS
    a, b, c, d = matrix[:, :n, :n], matrix[:, :n, n:], matrix[:, n:, :n], matrix[:, n:, n:]

    # Grounded neighbour ends are ports of zero impedance.
    port = np.zeros((n, n))
    port[VICTIM, VICTIM] = PORT_OHMS
    source = np.zeros(n)
    source[VICTIM] = 1.0

    system = a @ port + b + port @ (c @ port + d)
    current = np.linalg.solve(system, np.broadcast_to(source, (len(matrix), n))[..., None])[..., 0]
    return 2 * PORT_OHMS * current[:, VICTIM]


def insertion_loss_db(frequency=FIT_FREQUENCY, **kwargs):
    return float(-20 * np.log10(np.abs(s21([frequency], **kwargs)[0])))


def fit_interposer_resistance(target_db=FIT_LOSS_DB, frequency=FIT_FREQUENCY):
    """Interposer ohm/mm that gives the target loss at 25 C and nominal scales."""
    def error(r_per_mm):
        return insertion_loss_db(frequency, interposer_r_per_mm=r_per_mm) - target_db

    if error(0.0) >= 0:
        raise ValueError(f"the route loses more than {target_db} dB with no interposer resistance")
    return brentq(error, 0.0, 100.0, xtol=1e-9)


def route_resistance(interposer_r_per_mm=INTERPOSER_R_PER_MM):
    return 2 * DIE_R_PER_MM * DIE_LENGTH_MM + interposer_r_per_mm * INTERPOSER_LENGTH_MM


def plot_loss(path):
    from batwire import plots

    frequencies = np.logspace(7, np.log10(5e9), 200)
    series = {label: -20 * np.log10(np.abs(s21(frequencies, rscale=rscale, cscale=cscale, temperature=temperature)))
              for label, rscale, cscale, temperature in CORNERS}
    plots.table_plot(frequencies / 1e9, series, "frequency (GHz)", "insertion loss (dB)", path,
                     "Channel, 50-ohm ports, neighbours grounded (ABCD model)", logx=True)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="batwire.channel")
    parser.add_argument("--plot", help="write the insertion loss at the three corners to this PNG")
    args = parser.parse_args(argv)
    fitted = fit_interposer_resistance()
    print(f"fitted interposer resistance = {fitted:.4f} ohm/mm")
    print(f"typed interposer resistance = {INTERPOSER_R_PER_MM:.2f} ohm/mm")
    print(f"route resistance = {route_resistance():.2f} ohm")
    for label, rscale, cscale, temperature in CORNERS:
        loss = insertion_loss_db(rscale=rscale, cscale=cscale, temperature=temperature)
        print(f"il_db at 1 GHz, {label} = {loss:.3f}")
    if args.plot:
        plot_loss(args.plot)


if __name__ == "__main__":
    main()

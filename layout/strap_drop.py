"""Peak IR drop of the drain and vss straps of pa_core at the 110 mA peak, from the script's dimensions."""

from layout import pa_core as core

PEAK = 0.110                                        # A, drain and vss alike
SHEET = {"met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}   # ohm/sq


def conductance(layers):
    """Siemens times um of a strap built from (metal, width in um) pieces."""
    return sum(width / SHEET[metal] for metal, width in layers)


def run_drop(length, layers, current):
    """Drop along a strap of the given length that sheds its current evenly to its far end."""
    return current * length / (2 * conductance(layers))


def main():
    cg_w = core.CG_LO[0]
    cg_pitch = core.CG_LO[1] + 0.29
    row = 0.29 + core.CG_LO[2] * cg_pitch + 3.0 + 0.29 + core.CG_HI[2] * cg_pitch
    half = row / 2

    # drain: met4 over the drain strips and met5 on to the north edge of the bar, fed over the
    # exit's width at the centre; the exit is met4 and met5 from the bar up to the label
    y_drain = core.CG_STRIPS[1][0] + 2.3
    bar = [("met5", cg_w + core.DRAIN_BAR - y_drain), ("met4", cg_w - y_drain)]
    beyond_exit = half - core.DRAIN_EXIT / 2
    strap = run_drop(beyond_exit, bar, PEAK / 2 * beyond_exit / half)
    exit_length = 4.0 + core.C_CG + 1.0
    exit_drop = PEAK * exit_length / conductance([("met4", core.DRAIN_EXIT), ("met5", core.DRAIN_EXIT)])
    print(f"drain: {1e3 * (strap + exit_drop):.1f} mV ({1e3 * strap:.1f} along the bar, "
          f"{1e3 * exit_drop:.1f} in the exit)")

    # vss: met5 strap and the ring's met2 to met4, fed at the centre of the lower edge, and the
    # met5 crossing from the strap over the gate bus to one cluster's sources
    strap = [("met5", core.VSS_STRAP), ("met2", 2.0), ("met3", 2.0), ("met4", 2.0)]
    along = run_drop(half, strap, PEAK / 2)
    clusters = (core.CS_LO[2] + core.CS_HI[2]) // core.CS_CLUSTER
    cluster_width = 0.29 + core.CS_CLUSTER * (core.CS_LO[1] + 0.33)
    crossing = PEAK / clusters * (core.VSS_GAP + 1.8) / conductance([("met5", cluster_width)])
    print(f"vss_pa: {1e3 * (along + crossing):.1f} mV ({1e3 * along:.1f} along the strap, "
          f"{1e3 * crossing:.1f} in a crossing)")


if __name__ == "__main__":
    main()

"""The sequencer co-simulated in Icarus inside ngspice, with the cell delays of the kit's Liberty nearest the corner."""

from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "cosim"
SUBCIRCUIT = ROOT / "spice" / "sequencer_cosim.spice"

LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v76", "ff": "ff_100C_1v95"}
OUTPUTS = ("ld_a0", "ld_a1", "ld_a2", "ld_a3", "ld_b0", "ld_b1", "ld_b2", "ld_b3",
           "rd_a", "rd_b", "eq", "sel0", "sel1", "sel2", "sel3", "valid")

# the Liberty gives 20 to 80 percent slews, and a bridge ramps linearly from rail to rail
SLEW_SHARE = 0.6

# an input bridge adds this delay, and it cannot be zero
BRIDGE_DELAY = 1e-12

# d_cosim holds each output change this long after the Icarus event. At 1 ps the breakpoints it set
# fell too close to the step before, and Icarus reported time reversals.
COSIM_DELAY = 1e-11


def built_file(name):
    path = BUILT / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run make")
    return path


def liberty_corner(process):
    if process not in LIBERTY:
        raise MeasureError(f"no Liberty for process {process!r}")
    return LIBERTY[process]


def read_edges(path):
    """Output slews from the STA report, in seconds: {port: (rise, fall)}, with bus bits named as in SPICE."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["port", "rise_ns", "fall_ns"]:
        raise MeasureError(f"{path} does not start with its column names")
    edges = {}
    for line in filter(str.strip, lines[1:]):
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}: cannot read {line!r}")
        port = fields[0].replace("[", "").replace("]", "")
        try:
            rise, fall = float(fields[1]) * 1e-9, float(fields[2]) * 1e-9
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line!r}") from None
        if not (rise > 0 and fall > 0):
            raise MeasureError(f"{path}: {port} has a slew that is not positive")
        edges[port] = (rise, fall)
    if sorted(edges) != sorted(OUTPUTS):
        raise MeasureError(f"{path} lists {sorted(edges)}, not the sequencer's outputs")
    return edges


def clock_lines(vdd, first_edge_ns, slot_ns, edge_ns):
    """The testbench clock: two ramps of half the edge in series, so that every crossing of half the supply is a
    breakpoint, because the co-simulated logic reads its clock only at the solver's time points."""
    ramp, half = edge_ns / 2, vdd / 2
    pulse = f"{ramp:g}n {ramp:g}n {slot_ns / 2 - ramp:g}n {slot_ns:g}n"
    return [f"vclka clksrc clkmid pulse(0 {half:.6g} {first_edge_ns - ramp:g}n {pulse})",
            f"vclkb clkmid 0 pulse(0 {half:.6g} {first_edge_ns:g}n {pulse})"]


def sequencer_lines(process, vdd):
    """Deck lines for the co-simulated sequencer at a process corner: its models and its subcircuit."""
    corner = liberty_corner(process)
    image = built_file("sequencer.vvp")
    delays = built_file(f"sequencer_{process}.sdf")
    edges = read_edges(built_file(f"sequencer_{process}.edges"))
    if not SUBCIRCUIT.is_file():
        raise MeasureError(f"{SUBCIRCUIT} is missing")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} is not positive")

    lines = [f"* sequencer co-simulated with the delays of {corner}",
             f".model sequencer_sample adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
             f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
             f'.model sequencer_logic d_cosim(simulation="ivlng" sim_args=["{image}" "+sdf{delays}"] '
             f"delay={COSIM_DELAY:g})"]
    for port in OUTPUTS:
        rise, fall = edges[port]
        lines.append(f".model sequencer_drive_{port} dac_bridge(out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
                     f"t_rise={rise / SLEW_SHARE:.4g} t_fall={fall / SLEW_SHARE:.4g})")
    lines.append(f'.include "{SUBCIRCUIT}"')
    return lines

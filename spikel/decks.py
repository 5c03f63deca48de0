# Deck bodies shared by the benches

BUFFER = "sky130_fd_sc_hd__buf_2"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
MUX = "sky130_fd_sc_hd__mux2_1"

REF_PERIOD = 20e-9
SOLVER = ".options method=trap"
PLL_PORTS = ("vdd vss ref clk_out fb m0 m1 m2 m3 cp0 cp1 cp2 cp3 bt0 bt1 bt2 bt3 bt4 bt5 bt6 "
             "band_fast cal pd above below").split()
CAL_HOLD = 0.3e-9
KICK_NODE = "xvco.n0"
PRESET_NODES = ["cpout", "vctrl", "xfilter.zero", "xfilter.r2mid", "xfilter.r3a", "xfilter.r3b"]


def band_bits(band: int) -> dict[str, int]:
    """Thermometer code: bt[i] is set for i below the band."""
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} outside 0..7")
    return {f"bt{i}": int(i < band) for i in range(7)}


def binary_bits(prefix: str, value: int) -> dict[str, int]:
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(4)}


def supplies() -> str:
    """The IP on vdd, every driver on vdrv, so that the IP's power stands alone."""
    return "vdd vdd 0 {vdd}\nvdrv vdrv 0 {vdd}"


def ties() -> str:
    """Static codes come from one kit buffer for each level."""
    return "\n".join([
        "vsrc_low src_low 0 0",
        f"xdrv_low src_low 0 0 vdrv vdrv tie_low {BUFFER}",
        "vsrc_high src_high 0 {vdd}",
        f"xdrv_high src_high 0 0 vdrv vdrv tie_high {BUFFER}",
    ])


def tied(levels: dict[str, int]) -> dict[str, str]:
    return {pin: "tie_high" if level else "tie_low" for pin, level in levels.items()}


def low_driver(pin: str) -> str:
    """A control held low through its own kit buffer."""
    return f"vsrc_{pin} src_{pin} 0 0\nxdrv_{pin} src_{pin} 0 0 vdrv vdrv {pin} {BUFFER}"


def divider_chain() -> list[str]:
    """Output buffer, prescaler and counter from ring, with fb loaded as in the loop."""
    return [
        "xout vdd 0 ring tap clk_out out_buffer",
        "cload clk_out 0 0.5p",
        low_driver("pd"),
        "xpre vdd 0 tap pd half prescaler",
        "xcount vdd 0 half m0 m1 m2 m3 pd fb counter",
        "* fb loads: a detector flip-flop's clock, a logic input and the route",
        "xpfd fb vdrv vdrv 0 0 vdrv vdrv pfd_q sky130_fd_sc_hd__dfrtp_1",
        "xlogic fb 0 0 vdrv vdrv logic_fb sky130_fd_sc_hd__buf_1",
        "croute fb 0 10f",
    ]


def step_driver(pin: str, start: int, at: float) -> str:
    """A code bit that changes once, through its own kit buffer."""
    low, high = ("0", "{vdd}") if not start else ("{vdd}", "0")
    return "\n".join([
        f"vsrc_{pin} src_{pin} 0 pwl(0 {low} {at:.4e} {low} {at + 100e-12:.4e} {high})",
        f"xdrv_{pin} src_{pin} 0 0 vdrv vdrv {pin} {BUFFER}",
    ])


def clock_driver(pin: str, period: float, delay: float, edge: float = 150e-12) -> str:
    """A clock with real edges: a source, then a kit clock buffer."""
    high = period / 2 - edge
    return "\n".join([
        f"vsrc_{pin} src_{pin} 0 pulse(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e})",
        f"xdrv_{pin} src_{pin} 0 0 vdrv vdrv {pin} {CLOCK_BUFFER}",
    ])


def oscillator(band: int, control: float, stepped: str | None = None, step_at: float = 0.0,
               kick: bool = False) -> str:
    """VCO with its real source and loads: bias, filter, output chain and prescaler.

    With kick, the operating point holds one ring node at 0 V, so the ring swings from the first
    nanosecond instead of growing out of its metastable point."""
    nets = tied({**band_bits(band), "band_fast": 0, "pd": 0})
    lines = [supplies(), ties()]
    if stepped:
        lines.append(step_driver(stepped, band_bits(band)[stepped], step_at))
        nets[stepped] = stepped
    bits = " ".join(nets[f"bt{i}"] for i in range(7))
    return "\n".join(lines + [
        f"vcontrol cpin 0 {control:.6f}",
        f"xbias vdd 0 {nets['pd']} icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        "* pump reference inputs stood in by their mirror diodes",
        "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xfilter cpin vctrl 0 loop_filter",
        f"xvco vdd 0 vctrl {bits} {nets['band_fast']} {nets['pd']} iptat ictat islew ring vco",
        "xout vdd 0 ring tap clk_out out_buffer",
        "cload clk_out 0 0.5p",
        f"xpre vdd 0 tap {nets['pd']} half prescaler",
        "* the counter's clock input",
        "xcountload half 0 0 vdd vdd half_load sky130_fd_sc_hd__clkbuf_2",
    ] + ([f".ic v({KICK_NODE})=0"] if kick else []))


def pulse_timing(first: float, edge: float) -> str:
    """Delay, rise, fall, width and period of the plain 50 MHz clock pulse."""
    return f"{first:.6e} {edge:.3e} {edge:.3e} {REF_PERIOD / 2 - edge:.6e} {REF_PERIOD:.6e}"


def clock_alter(first: float, vdd: float, edge: float = 150e-12) -> str:
    """The control line that moves the plain clock source's first edge to `first` between two
    analyses of one ngspice session."""
    return f"alter @vsrc_clock[pulse] = [ 0 {vdd:.6g} {pulse_timing(first, edge)} ]"


def clock_source(first: float, lead_in: int = 0, advance: float = 0.0, stepped_edges: int = 0,
                 edge: float = 150e-12) -> str:
    """The 50 MHz reference source, its first edge at `first`. With lead_in, the phase steps
    `advance` earlier after lead_in edges, stepped_edges more follow, and the source then stays low."""
    high = REF_PERIOD / 2 - edge
    if not lead_in:
        return f"vsrc_clock src_clock 0 pulse(0 {{vdd}} {pulse_timing(first, edge)})"
    if lead_in < 0 or stepped_edges < 1 or not 0 <= advance < REF_PERIOD / 2 - edge:
        raise ValueError(f"a step of {advance:.3e} s after {lead_in} edges, with {stepped_edges} after it, "
                         "does not fit the clock")

    # list every edge
    # Every corner is written out because with a repeated pwl (r=) one ref edge came 43 ps before
    # the others, 1.4 us into the settling run at tt_1v80_25C, where the step fell to 1 ps at the
    # source's edge.
    starts = [first + k * REF_PERIOD for k in range(lead_in)]
    starts += [first + k * REF_PERIOD - advance for k in range(lead_in, lead_in + stepped_edges)]
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {{vdd}}", f"{start + edge + high:.6e} {{vdd}}",
                   f"{start + 2 * edge + high:.6e} 0"]
    return f"vsrc_clock src_clock 0 pwl({' '.join(points)})"


def loop(band: int, preset: float, switch_at: float, ref_delay: float, modulus: int = 10,
         state: dict[str, float] | None = None, pump_on: float | None = None, lead_in: int = 0,
         advance: float = 0.0, stepped_edges: int = 0) -> str:
    """The whole transistor loop at a preset band and control voltage.

    cal is held for the first CAL_HOLD so that the detector leaves the operating point in reset.
    Until switch_at the reference is the divider's own output, passed back through a kit mux, so the
    detector sees matched edges while the oscillator and the counter start. Then the mux selects an
    independent 50 MHz clock whose first edge is at ref_delay.

    state gives each filter node its own preset. With pump_on, the pump's code stays at zero until
    then and cal is not held, so the filter keeps its preset while the oscillator and the counter
    start. With lead_in, the clock's first lead_in edges come at its period from ref_delay, and
    the stepped_edges after them come `advance` earlier (see clock_source)."""
    codes = binary_bits("cp", modulus)
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "clk_out": "clk_out", "fb": "fb",
            "above": "above", "below": "below", "cal": "cal",
            **tied({**band_bits(band), "band_fast": 0, "pd": 0, **binary_bits("m", modulus), **codes})}
    drivers = [step_driver("cal", 1, CAL_HOLD)]
    if pump_on is not None:
        nets["cal"] = "tie_low"
        drivers = [step_driver(pin, 0, pump_on) for pin, level in codes.items() if level]
        nets.update({pin: pin for pin, level in codes.items() if level})
    ports = " ".join(nets[port] for port in PLL_PORTS)
    presets = state or {node: preset for node in PRESET_NODES}
    return "\n".join([
        supplies(),
        ties(),
        *drivers,
        "* reference: the divider's output until the switch, then the clock",
        clock_source(ref_delay, lead_in, advance, stepped_edges),
        f"vsrc_select select 0 pwl(0 0 {switch_at:.6e} 0 {switch_at + 100e-12:.6e} {{vdd}})",
        f"xmux fb_logic src_clock select 0 0 vdrv vdrv src_ref {MUX}",
        f"xdrv_ref src_ref 0 0 vdrv vdrv ref {CLOCK_BUFFER}",
        "* the logic's flops take their own copy of the clock",
        f"xdrv_ref_logic src_clock 0 0 vdrv vdrv ref_logic {CLOCK_BUFFER}",
        f"xpll {ports} spikel_pll",
        "cload clk_out 0 0.5p",
        "* the logic's inputs",
        f"xfbload fb 0 0 vdrv vdrv fb_logic {BUFFER}",
        f"xabove ref_logic above 0 0 vdrv vdrv above_q {FLOP}",
        f"xbelow ref_logic below 0 0 vdrv vdrv below_q {FLOP}",
        ".ic " + " ".join(f"v(xpll.{node})={presets[node]:.6f}" for node in PRESET_NODES),
    ])

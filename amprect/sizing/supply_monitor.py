"""Sizes of the supply monitor and their hand analysis; python -m amprect.sizing.supply_monitor"""

import math
from dataclasses import dataclass

# kit figures, fitted in studies/monitor_devices.py (studies/monitor_devices.csv)
BOLTZMANN_Q = 8.617e-5       # V/K
SHEET = 2581.6               # res_xhigh_po_0p35, Ohm for each 0.35 um of length
RES_WIDTH = 0.35             # um, the narrowest modelled width
RES_END = -106.6             # Ohm at each end of a segment, from the same fit
PNP_IS = 5.488e-18           # A, pnp_05v5 3.40 um emitter at 27 C, fitted over 20 to 200 nA
PNP_N = 1.0135
VEB_SLOPE = -2.19e-3         # V/K at 40 nA, chord from -40 to 85 C
AVT = {"nfet_01v8_lvt": 8.46, "pfet_01v8_lvt": 14.31, "nfet_01v8": 5.93, "pfet_01v8": 7.95}   # mV um, of a pair

# design point
PNP_RATIO = 8
I_PTAT = 40e-9               # A in each pnp at 27 C
VREF = 0.60
READ_LEVEL = 1.0
WRITE_LEVEL = 1.6
DIVIDER_OHMS = 4.0e6
HYSTERESIS = 0.025           # V on VDD, each flag
SENSE_OHMS = 10.0e6          # pull-up of the ready detector
BIAS_OHMS = 12.0e6           # feeds the bias diode of the amplifier and comparators
BIAS_VGS = 0.45              # V across the bias diode, nfet_01v8_lvt near 100 nA at 27 C
SLOPE_RATIO = 1.55 / 2.25    # gm of a pfet_01v8_lvt over an nfet_01v8_lvt at one current, weak inversion
                             # (slope factors near 50 nA a square, studies/monitor_devices.py)
DELAY_OHMS = 10.0e6          # charges the delay capacitor of READY

# R2 and R3 against their hand figures, from the temperature sweep of the core at tt
# (python3 studies/monitor_cases.py temperature).
# R3 is 0.38% below that trim, which takes back the rise of VREF that the amplifier tail at 1.5 times the bias
# gave on the extraction (0.6015 to 0.6037 V at tt).
R2_TRIM = 1.10
R3_TRIM = 0.9932


@dataclass(frozen=True)
class Mos:
    w: float                 # um, each finger
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class String:
    segments: int
    length: float            # um, each segment

    @property
    def ohms(self):
        return self.segments * (SHEET * self.length / RES_WIDTH + 2 * RES_END)


def thermal_voltage(celsius=27.0):
    return BOLTZMANN_Q * (celsius + 273.15)


def veb(current, celsius=27.0):
    return PNP_N * thermal_voltage(celsius) * math.log(current / PNP_IS)


def string(ohms, length):
    """Segments of one length that come nearest to ohms."""
    one = String(1, length).ohms
    return String(max(1, round(ohms / one)), length)


def core():
    """R1 sets the PTAT current, R2 the CTAT share that cancels its slope, R3 scales their sum to VREF."""
    ptat_volts = thermal_voltage() * PNP_N * math.log(PNP_RATIO)
    r1 = ptat_volts / I_PTAT
    ratio = -VEB_SLOPE / (BOLTZMANN_Q * PNP_N * math.log(PNP_RATIO))
    r2 = ratio * r1 * R2_TRIM
    total = I_PTAT + veb(I_PTAT) / r2
    r3 = VREF / total * R3_TRIM
    return {"ptat_volts": ptat_volts, "r1": r1, "r2": r2, "r3": r3, "branch": total, "veb": veb(I_PTAT)}


def added_segment(low, high, level):
    """Segment added under a tap of low Ohm (high Ohm above it) that lowers the fall threshold by HYSTERESIS.

    The rise threshold is VREF (low + high) / low, and with h added it falls to VREF (low + high + h) / (low + h).
    """
    return HYSTERESIS * low ** 2 / (VREF * high - HYSTERESIS * low)


def divider():
    """Top, middle and bottom of the divider and the two hysteresis segments, from the levels and VREF.

    READ_OK rises with both segments shorted, and WRITE_OK with the read segment in, because READ_OK is
    already high there.
    """
    total = DIVIDER_OHMS
    below_read = VREF / READ_LEVEL * total
    top = total - below_read
    hyst_read = added_segment(below_read, top, READ_LEVEL)
    below_write = VREF / WRITE_LEVEL * (total + hyst_read)
    bottom = below_write - hyst_read
    middle = below_read - bottom
    hyst_write = added_segment(below_write, total + hyst_read - below_write, WRITE_LEVEL)
    return {"top": top, "middle": middle, "bottom": bottom, "hyst_read": hyst_read, "hyst_write": hyst_write}


def segments(ohms, count):
    """count equal segments, each snapped to the 5 nm grid, that add up to ohms."""
    length = (ohms / count - 2 * RES_END) * RES_WIDTH / SHEET
    return String(count, round(length * 200) / 200)


@dataclass(frozen=True)
class MonitorSize:
    core_source: Mos
    gate_cap: Mos
    a_cap: Mos
    amp_input: Mos
    amp_load: Mos
    bias_sink: Mos
    bias_diode: Mos
    comparator_input: Mos
    comparator_load: Mos
    comparator_gain: Mos
    comparator_tail: Mos
    comparator_sink: Mos
    logic_p: Mos
    logic_n: Mos
    output_p: Mos
    sense_down: Mos
    kick: Mos
    reset: Mos
    delay_cap: Mos
    switch: Mos
    hold: Mos
    hold_cap: Mos
    ptat: String
    ctat: String
    ref: String
    sense: String
    bias: String
    delay: String
    top: String
    middle: String
    bottom: String
    hyst_read: String
    hyst_write: String
    pnp_emitter: str = "W3p40L3p40"
    pnp_ratio: int = PNP_RATIO


def size(**changes):
    resistors = core()
    taps = divider()
    sizes = dict(
        core_source=Mos(8.0, 4.0, 4), gate_cap=Mos(4.0, 4.0), a_cap=Mos(6.25, 5.0, 4),
        amp_input=Mos(8.0, 8.0), amp_load=Mos(6.0, 2.0, 2), bias_sink=Mos(3.0, 4.0), bias_diode=Mos(2.0, 4.0),
        comparator_input=Mos(4.0, 4.0), comparator_load=Mos(4.0, 8.0), comparator_gain=Mos(1.0, 2.0),
        comparator_tail=Mos(1.0, 8.0), comparator_sink=Mos(2.0, 4.0),
        logic_p=Mos(0.42, 0.5), logic_n=Mos(0.42, 0.5), output_p=Mos(0.42, 0.5),
        sense_down=Mos(1.0, 1.0), kick=Mos(0.42, 8.0), reset=Mos(0.42, 0.5), delay_cap=Mos(7.0, 7.0, 4),
        switch=Mos(1.0, 0.5), hold=Mos(4.0, 0.5), hold_cap=Mos(4.0, 4.0),
        ptat=segments(resistors["r1"], 2), ctat=segments(resistors["r2"], 8), ref=segments(resistors["r3"], 4),
        sense=segments(SENSE_OHMS, 4), bias=segments(BIAS_OHMS, 4), delay=segments(DELAY_OHMS, 4),
        top=segments(taps["top"], 2), middle=segments(taps["middle"], 1), bottom=segments(taps["bottom"], 2),
        hyst_read=segments(taps["hyst_read"], 1), hyst_write=segments(taps["hyst_write"], 1),
    )
    sizes.update(changes)
    return MonitorSize(**sizes)


def comparator_offset(sizes=None):
    """Sigma of each comparator's input offset, V: its pair and its mirror, the mirror referred to the input."""
    sizes = sizes or size()
    pair, load = sizes.comparator_input, sizes.comparator_load
    pair_sigma = AVT["nfet_01v8_lvt"] / math.sqrt(pair.w * pair.l * pair.fingers)
    load_sigma = AVT["pfet_01v8_lvt"] / math.sqrt(load.w * load.l * load.fingers) * SLOPE_RATIO
    return math.hypot(pair_sigma, load_sigma) * 1e-3


def quiescent(vdd=1.8, sizes=None):
    """Current from VDD with both flags high and READY settled, A, by branch."""
    sizes = sizes or size()
    resistors, taps = core(), divider()
    bias = (vdd - BIAS_VGS) / BIAS_OHMS
    diode = sizes.bias_diode.w * sizes.bias_diode.fingers / sizes.bias_diode.l

    def sink(mos):
        # weak inversion, so a sink copies the diode in the ratio of W / L
        return bias * mos.w * mos.fingers / mos.l / diode

    return {
        "core sources": 3 * resistors["branch"],
        "bias diode and its sinks": bias + sink(sizes.bias_sink)
        + 2 * (sink(sizes.comparator_tail) + sink(sizes.comparator_sink)),
        "sense pull-up": vdd / SENSE_OHMS,
        "divider, both segments in": vdd / (DIVIDER_OHMS + taps["hyst_read"] + taps["hyst_write"]),
    }


def netlist(name="supply_monitor", sizes=None):
    from ..netlist import environment
    return environment().get_template("supply_monitor.spice.j2").render(name=name, s=sizes or size())


def main(argv=None):
    import argparse
    from pathlib import Path
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="write the monitor's subcircuit here")
    args = parser.parse_args(argv)
    resistors, taps = core(), divider()
    print(f"PTAT voltage      {resistors['ptat_volts'] * 1e3:.1f} mV")
    print(f"VEB at {I_PTAT * 1e9:.0f} nA      {resistors['veb']:.3f} V")
    print(f"R1, R2, R3        {resistors['r1'] / 1e6:.3f}, {resistors['r2'] / 1e6:.2f}, {resistors['r3'] / 1e6:.2f} MOhm")
    print(f"branch current    {resistors['branch'] * 1e9:.0f} nA")
    for key, ohms in taps.items():
        print(f"divider {key:<11}{ohms / 1e3:.0f} kOhm")
    print(f"comparator offset {comparator_offset() * 1e3:.2f} mV sigma")
    for key, amps in quiescent().items():
        print(f"current, {key:<26}{amps * 1e9:.0f} nA")
    print(f"current at 1.8 V, in all     {sum(quiescent().values()) * 1e6:.2f} uA")
    if args.netlist:
        Path(args.netlist).parent.mkdir(parents=True, exist_ok=True)
        Path(args.netlist).write_text(netlist())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

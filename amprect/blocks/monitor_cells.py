"""Comparator, flag and whole supply monitor, assembled from primitive cells."""

from ..primitives.mirror import current_mirror
from ..primitives.pair import matched_pair
from ..primitives.pnp import pnp_cluster
from ..primitives.resistor import res_array
from ..sizing.supply_monitor import RES_WIDTH
from ..sizing.supply_monitor import netlist as monitor_netlist
from ..sizing.supply_monitor import size as monitor_size
from .assemble import assemble, assemble_columns, lone_part, mos_part


def nm(um):
    return round(um * 1000)


def split(mos):
    """Finger width and count that draw one device of the schematic in a row of its own.

    A row needs two fingers for a lone unit, so one finger of W becomes two of W / 2.
    """
    if mos.fingers == 1:
        return nm(mos.w) // 2, 2
    return nm(mos.w), mos.fingers


def alone(name, device, mos):
    width, fingers = split(mos)
    return mos_part(name, device, width, nm(mos.l), fingers, "A")


def single(name, device, mos, nets):
    """A device of one finger at its own width, and the nets of its part with the spare unit on the source."""
    tied = {"DB": nets["S"], "GB": nets["S"]}
    return lone_part(name, device, nm(mos.w), nm(mos.l)), {**nets, **tied}


def comparator(name="supply_monitor_comparator", sizes=None):
    s = sizes or monitor_size()
    pair, load = s.comparator_input, s.comparator_load

    # each device of the pair and of the mirror as two units of half its width, ABBA
    parts = [
        (alone(f"{name}_tail", "nfet_01v8_lvt", s.comparator_tail),
         {"DA": "tail", "GA": "BIASN", "S": "VSS", "BODY": "VSS"}),
        (alone(f"{name}_sink", "nfet_01v8_lvt", s.comparator_sink),
         {"DA": "OUT", "GA": "BIASN", "S": "VSS", "BODY": "VSS"}),
        (matched_pair(f"{name}_pair", "nfet_01v8_lvt", nm(pair.w) // 2, nm(pair.l), pair.fingers, "ABBA"),
         {"DA": "load", "GA": "INP", "DB": "first", "GB": "INN", "S": "tail", "BODY": "VSS"}),
        (current_mirror(f"{name}_load", "pfet_01v8_lvt", nm(load.w) // 2, nm(load.l), load.fingers, "ABBA"),
         {"DA": "load", "DB": "first", "S": "VDD", "BODY": "VDD"}),
        (alone(f"{name}_gain", "pfet_01v8_lvt", s.comparator_gain),
         {"DA": "OUT", "GA": "first", "S": "VDD", "BODY": "VDD"}),
    ]
    return assemble(name, ["INP", "INN", "OUT", "BIASN", "VDD", "VSS"], parts)


def flag(name="supply_monitor_flag", sizes=None):
    s = sizes or monitor_size()
    logic_n, logic_p, output_p = s.logic_n, s.logic_p, s.output_p

    vss = {"S": "VSS", "BODY": "VSS"}
    vdd = {"S": "VDD", "BODY": "VDD"}

    # every logic device of the kit's least width alone, so that the report pairs none of them
    parts = [
        (alone(f"{name}_cap", "nfet_01v8", s.hold_cap), {"DA": "VSS", "GA": "FLAG", "S": "VSS", "BODY": "VSS"}),
        (alone(f"{name}_hold", "nfet_01v8_lvt", s.hold), {"DA": "FLAG", "GA": "SENSE", "S": "VSS", "BODY": "VSS"}),
        single(f"{name}_inv_n", "nfet_01v8_lvt", logic_n, {"DA": "high", "GA": "IN", **vss}),
        single(f"{name}_out_n", "nfet_01v8_lvt", logic_n, {"DA": "FLAG", "GA": "FLAG_B", **vss}),
        single(f"{name}_nand_na", "nfet_01v8_lvt", logic_n,
               {"DA": "FLAG_B", "GA": "high", "S": "stack", "BODY": "VSS"}),
        single(f"{name}_nand_nb", "nfet_01v8_lvt", logic_n, {"DA": "stack", "GA": "READY", **vss}),
        single(f"{name}_nand_pa", "pfet_01v8_lvt", logic_p, {"DA": "FLAG_B", "GA": "high", **vdd}),
        single(f"{name}_nand_pb", "pfet_01v8_lvt", logic_p, {"DA": "FLAG_B", "GA": "READY", **vdd}),
        single(f"{name}_inv_p", "pfet_01v8_lvt", logic_p, {"DA": "high", "GA": "IN", **vdd}),
        single(f"{name}_out_p", "pfet_01v8", output_p, {"DA": "FLAG", "GA": "FLAG_B", **vdd}),
    ]
    return assemble(name, ["IN", "READY", "SENSE", "FLAG", "FLAG_B", "VDD", "VSS"], parts)


def supply_monitor(name="supply_monitor", sizes=None):
    """The whole monitor in six columns, the resistor strings on the left and the MOS parts and blocks on the right."""
    s = sizes or monitor_size()
    cmp, flg = comparator(sizes=s), flag(sizes=s)
    width = nm(RES_WIDTH)

    def strings(suffix, string, pattern, dummies=0):
        return res_array(f"{name}_{suffix}", width, nm(string.length), string.segments, pattern, dummies)

    def singles(suffix, device, mos, nets):
        return single(f"{name}_{suffix}", device, mos, nets)

    vss = {"S": "VSS", "BODY": "VSS"}
    vdd = {"S": "VDD", "BODY": "VDD"}

    # resistors, the two R2 strings interleaved with a dummy at each end
    ctat = (strings("ctat", s.ctat, "ABBA" * (s.ctat.segments // 2), 1),
            {"A1": "a", "A2": "VSS", "B1": "b", "B2": "VSS", "BODY": "VSS"})
    ptat = (strings("ptat", s.ptat, "A" * s.ptat.segments), {"A1": "b", "A2": "e8", "BODY": "VSS"})
    ref = (strings("ref", s.ref, "A" * s.ref.segments), {"A1": "VREF", "A2": "VSS", "BODY": "VSS"})
    bias = (strings("bias", s.bias, "A" * s.bias.segments), {"A1": "VDD", "A2": "biasn", "BODY": "VSS"})
    # sense and delay have one segment length, so they share an array, interleaved on a common centroid
    pull = (strings("pull", s.sense, "ABBA" * (s.sense.segments // 2)),
            {"A1": "VDD", "A2": "sense", "B1": "VDD", "B2": "delay", "BODY": "VSS"})
    top = (strings("top", s.top, "A" * s.top.segments), {"A1": "VDD", "A2": "tap_read", "BODY": "VSS"})
    middle = (strings("middle", s.middle, "A" * s.middle.segments),
              {"A1": "tap_read", "A2": "tap_write", "BODY": "VSS"})
    bottom = (strings("bottom", s.bottom, "A" * s.bottom.segments),
              {"A1": "tap_write", "A2": "hyst_read", "BODY": "VSS"})
    hyst_read = (strings("hyst_read", s.hyst_read, "A" * s.hyst_read.segments),
                 {"A1": "hyst_read", "A2": "hyst_write", "BODY": "VSS"})
    hyst_write = (strings("hyst_write", s.hyst_write, "A" * s.hyst_write.segments),
                  {"A1": "hyst_write", "A2": "VSS", "BODY": "VSS"})

    # core
    emitter = nm(float(s.pnp_emitter.split("L")[1].replace("p", ".")))
    pnp = (pnp_cluster(f"{name}_pnp", emitter), {"EA": "e8", "EB": "a", "B": "VSS", "C": "VSS"})
    # each source as two units of its finger count at half width, because a unit of two fingers in the middle
    # of the row would have no free source column for its gate contact
    source = s.core_source
    sources = (mos_part(f"{name}_sources", "pfet_01v8_lvt", nm(source.w) // 2, nm(source.l), source.fingers,
                        "ABCCBA"),
               {"DA": "a", "GA": "gate", "DB": "b", "GB": "gate", "DC": "VREF", "GC": "gate", "S": "VDD",
                "BODY": "VDD"})
    gate_cap = (alone(f"{name}_gate_cap", "pfet_01v8_lvt", s.gate_cap),
                {"DA": "VDD", "GA": "gate", "S": "VDD", "BODY": "VDD"})
    a_cap = (alone(f"{name}_a_cap", "nfet_01v8", s.a_cap), {"DA": "VSS", "GA": "a", "S": "VSS", "BODY": "VSS"})
    amp, load = s.amp_input, s.amp_load
    amp_pair = (matched_pair(f"{name}_amp", "nfet_01v8_lvt", nm(amp.w) // 2, nm(amp.l), amp.fingers, "ABBA"),
                {"DA": "amp_load", "GA": "b", "DB": "gate", "GB": "a", "S": "amp_tail", "BODY": "VSS"})
    amp_load = (current_mirror(f"{name}_amp_load", "pfet_01v8_lvt", nm(load.w), nm(load.l), 1,
                               "ABBA" * (load.fingers // 2)),
                {"DA": "amp_load", "DB": "gate", "S": "VDD", "BODY": "VDD"})
    # the amplifier's tail is 1.5 diodes: four units of A and six of B about one centre
    diode = s.bias_diode
    bias_mirror = (current_mirror(f"{name}_bias_mirror", "nfet_01v8_lvt", nm(diode.w) // 4, nm(diode.l), 1,
                                  "BBAABBAABB"),
                   {"DA": "biasn", "DB": "amp_tail", "S": "VSS", "BODY": "VSS"})

    # ready detector, delay and divider switches, each device alone
    # sense_down sets where start-up lets go, so it keeps its own finger width
    sense_down = singles("sense_down", "nfet_01v8_lvt", s.sense_down, {"DA": "sense", "GA": "VREF", **vss})
    kick = singles("kick", "nfet_01v8", s.kick, {"DA": "gate", "GA": "sense", **vss})
    reset = singles("reset", "nfet_01v8_lvt", s.reset, {"DA": "delay", "GA": "sense", **vss})
    ready_bn = singles("ready_bn", "nfet_01v8_lvt", s.logic_n, {"DA": "ready_b", "GA": "delay", **vss})
    ready_n = singles("ready_n", "nfet_01v8_lvt", s.logic_n, {"DA": "READY", "GA": "ready_b", **vss})
    ready_bp = singles("ready_bp", "pfet_01v8_lvt", s.logic_p, {"DA": "ready_b", "GA": "delay", **vdd})
    ready_p = singles("ready_p", "pfet_01v8", s.output_p, {"DA": "READY", "GA": "ready_b", **vdd})
    ready_hold = (alone(f"{name}_ready_hold", "nfet_01v8_lvt", s.hold),
                  {"DA": "READY", "GA": "sense", "S": "VSS", "BODY": "VSS"})
    ready_cap = (alone(f"{name}_ready_cap", "nfet_01v8", s.hold_cap),
                 {"DA": "VSS", "GA": "READY", "S": "VSS", "BODY": "VSS"})
    delay_cap = (alone(f"{name}_delay_cap", "nfet_01v8", s.delay_cap),
                 {"DA": "VSS", "GA": "delay", "S": "VSS", "BODY": "VSS"})
    short_read = singles("short_read", "nfet_01v8", s.switch,
                         {"DA": "hyst_read", "GA": "read_b", "S": "hyst_write", "BODY": "VSS"})
    short_write = singles("short_write", "nfet_01v8", s.switch, {"DA": "hyst_write", "GA": "write_b", **vss})

    # comparators and flags
    cmp_read = (cmp, {"INP": "tap_read", "INN": "VREF", "OUT": "read_first", "BIASN": "biasn", "VDD": "VDD",
                      "VSS": "VSS"})
    cmp_write = (cmp, {"INP": "tap_write", "INN": "VREF", "OUT": "write_first", "BIASN": "biasn", "VDD": "VDD",
                       "VSS": "VSS"})
    flag_read = (flg, {"IN": "read_first", "READY": "READY", "SENSE": "sense", "FLAG": "READ_OK",
                       "FLAG_B": "read_b", "VDD": "VDD", "VSS": "VSS"})
    flag_write = (flg, {"IN": "write_first", "READY": "READY", "SENSE": "sense", "FLAG": "WRITE_OK",
                        "FLAG_B": "write_b", "VDD": "VDD", "VSS": "VSS"})

    # resistor columns first, the long strings each under a short one, then every MOS part and block
    columns = [
        [hyst_write, bias],
        [hyst_read, pull],
        [ptat, ctat],
        [middle, ref],
        [bottom, top, flag_read, flag_write],
        [a_cap, pnp, bias_mirror, amp_pair, amp_load, gate_cap, sources, cmp_read, cmp_write, short_read,
         short_write, sense_down, kick, reset, ready_bn, ready_bp, ready_n, ready_p, ready_hold, ready_cap, delay_cap],
    ]
    cell = assemble_columns(name, ["VDD", "VSS", "READ_OK", "WRITE_OK"], columns)
    cell.info["netlist"] = monitor_netlist(name, s)
    return cell


def cells():
    return {"supply_monitor_comparator": comparator(), "supply_monitor_flag": flag()}

# =============================================================================
# pcomp.py  stepped-amplitude compression, PAE and device stress
# =============================================================================

import os
import sys

import numpy as np

from meas.cli import MeasError, emit, folder, load, parser, real, run
from meas.dcpower import COLUMNS as DC_COLUMNS, dc_power
from meas.spectrum import spur_dbc
from meas.wave import covered, dbm, extreme, gain, mean, phasor

WINDOW = 0.5e-9
BVCEO = 1.4
BVCBO = 3.8

# The kit's npn13G2 card checks VCE against 1.6 V (vce_max), an operating
# limit rather than BVCEO, so margins stay against the 1.4 V of BVCEO.

# hv NMOS: SG13G2 Process Specification Rev. 1.2, section 2.4 (HV-NMOS),
# gives VGS at most 3.3 V and no VDS maximum beyond BVDSS (at least 5.3 V), so
# VDS is held to the 3.3 V supply of the thick oxide (section 1). The model
# card's SOA checks are lower, 3.0 V on VDS and VGS (sg13g2_moshv_parm.lib).
HV_VDS_MAX = 3.3
HV_VGS_MAX = 3.3

SIDES = ("p", "n")
CELLS = (1, 2, 3)

# npn13G2 Nx=4 model values and the unit cell's ballast
KELVIN = 273.15
BOLTZMANN_Q = 8.617333e-5
RTH = 3.26e3
EA = 1.056
XIS = 2.30
NF = 1.018
BALLAST = 5.0

# silicon conductivity 148 (300 / T)^1.3 W/(m K)
SILICON_K = 148.0
SILICON_EXPONENT = 1.3

# -----------------------------------------------------------------------------
# Stress table
# -----------------------------------------------------------------------------
# One row a device. A bipolar row is (instance, collector, base, emitter) and a
# switch row (instance, drain, gate, source). Nets are columns of pcomp.txt:
# the deck's own names for the RF nodes and the vcc pin, ngspice's names for
# the rest, and 0 for ground. A port takes the name of the net outside its
# subcircuit, so a stage's bias line is xpa.bias1 or xpa.bias2. The reference
# pins' names are taken by the current columns, so each pin is read at hb1 or
# hb2, across its 0 V loop-break source. A bipolar's base current is the kit
# device's own ib. The stress block of benches/pcomp.sp saves every name here
# that the deck does not write under a name of its own, so a renamed device is
# renamed in both places. Extraction renumbers the core's MOS devices, so a
# switch's instance is a label and only its nets are read.
RF, BIAS, SWITCH = "rf", "bias", "switch"
GROUND = "0"
KIT_DEVICE = "qnpn13g2"


def bias_classes(stage, block, line):
    """The bias devices of one stage, whose networks are drawn alike: mirror
    reference, beta helper, bleed diode, cascode-base diodes and follower, and
    the two enable switches. line numbers the stage's bias line and reference
    pin at the top."""
    inner = f"xpa.{block}"
    bias, pin = f"xpa.bias{line}", f"xpa.hb{line}"
    return {
        f"{stage}_ref": (BIAS,   [(f"{inner}.xqref", f"{inner}.ref_c",  bias,               f"{inner}.ref_ex")]),
        f"{stage}_hlp": (BIAS,   [(f"{inner}.xqhlp", f"{inner}.hlp_c",  pin,                bias)]),
        f"{stage}_bld": (BIAS,   [(f"{inner}.xqbld", f"{inner}.bleed",  f"{inner}.bleed",   GROUND)]),
        f"{stage}_stk": (BIAS,   [(f"{inner}.xqst1", f"{inner}.cb_mul", f"{inner}.cb_mul",  f"{inner}.cb_s1"),
                                  (f"{inner}.xqst2", f"{inner}.cb_s1",  f"{inner}.cb_s1",   f"{inner}.cb_s2"),
                                  (f"{inner}.xqst3", f"{inner}.cb_s2",  f"{inner}.cb_s2",   GROUND)]),
        f"{stage}_fol": (BIAS,   [(f"{inner}.xqfol", "vcc",             f"{inner}.cb_ref",  f"{inner}.cb_dc")]),
        f"{stage}_inv": (SWITCH, [(f"{inner}.xminv", f"{inner}.en_b",   "en",               GROUND)]),
        f"{stage}_off": (SWITCH, [(f"{inner}.xmoff", pin,               f"{inner}.en_b",    GROUND)]),
    }


STRESS = {
    # driver RF pair and cascodes
    "drv_lo":  (RF, [(f"xpa.xdrv.xq{number}", f"drv_mid_{side}", f"drv_base_{side}", f"drv_ex_{side}")
                     for number, side in ((1, "p"), (2, "n"))]),
    "drv_cas": (RF, [(f"xpa.xdrv.xq{number}", f"drv_col_{side}", f"cb1_{side}", f"drv_mid_{side}")
                     for number, side in ((3, "p"), (4, "n"))]),

    # output cells
    "out_lo":  (RF, [(f"xpa.xout.xql{side}{cell}", f"out_mid_{side}{cell}", f"out_base_{side}",
                      f"out_ex_{side}{cell}") for side in SIDES for cell in CELLS]),
    "out_cas": (RF, [(f"xpa.xout.xqc{side}{cell}", f"out_col_{side}", f"cb2_{side}",
                      f"out_mid_{side}{cell}") for side in SIDES for cell in CELLS]),

    # bias of each stage
    **bias_classes("drv", "xdrv", 1),
    **bias_classes("out", "xout", 2),
}


def base_current(instance):
    return f"@q.{instance}.{KIT_DEVICE}[ib]"


def class_columns(role, devices):
    names = {net for device in devices for net in device[1:] if net != GROUND}
    if role != SWITCH:
        names |= {base_current(device[0]) for device in devices}
    return names


CASCODE_BASES = ("cb1_p", "cb1_n", "cb2_p", "cb2_n")
NODES = sorted({net for role, devices in STRESS.values() if role == RF for device in devices for net in device[1:]}
               | {"tap3", "icol_p", "icol_n", "i_out", "i_drv"})

COLUMNS = ("es_p", "es_n", "out_p", "out_n") + DC_COLUMNS + tuple(NODES)
EXTRAS = {"avg_": mean, "pk_": lambda t, x, a, b: extreme(t, x, a, b, np.max),
          "mn_": lambda t, x, a, b: extreme(t, x, a, b, np.min)}


# -----------------------------------------------------------------------------
# Compression and PAE
# -----------------------------------------------------------------------------
def levels(data, count, length, start, frequency):
    if length < WINDOW:
        raise MeasError("level shorter than the 0.5 ns window")
    rows = []
    for level in range(count):
        stop = start + (level + 1) * length
        pin, pout = gain(data, stop - WINDOW, stop, frequency)
        rows.append((pin, pout, dc_power(data, stop - WINDOW, stop)))
    return np.array(rows)


def crossing(rows):
    """Level below the 1 dB point and the share of the step to it."""
    pin_db = np.array([dbm(value) for value in rows[:, 0]])
    pout_db = np.array([dbm(value) for value in rows[:, 1]])
    if np.any(np.diff(pin_db) <= 0):
        raise MeasError("input power does not rise from level to level")
    drop = (pout_db[0] - pin_db[0]) - (pout_db - pin_db)
    beyond = np.nonzero(drop >= 1)[0]
    if len(beyond) == 0:
        raise MeasError(f"gain never falls 1 dB (largest drop {drop.max():.3f} dB)")
    upper = beyond[0]
    lower = upper - 1
    return lower, (1 - drop[lower]) / (drop[upper] - drop[lower])


def at_point(values, lower, share):
    return values[lower] + share * (values[lower + 1] - values[lower])


def p1db(rows):
    """Output and input power at the 1 dB point, from (pin, pout) rows in watts."""
    lower, share = crossing(rows)
    pin_db = np.array([dbm(value) for value in rows[:, 0]])
    pin = at_point(pin_db, lower, share)
    return pin + dbm(rows[0, 1]) - pin_db[0] - 1, pin


def compression(rows):
    lower, share = crossing(rows)
    pout, pin = p1db(rows)
    pdc = at_point(rows[:, 2], lower, share)
    pae = (10 ** (pout / 10) - 10 ** (pin / 10)) * 1e-3 / pdc * 100
    return pout, pin, pae, pdc


# -----------------------------------------------------------------------------
# Driver swing, tap drop and cascode bases
# -----------------------------------------------------------------------------
def driver(data, count, length, start, frequency):
    """Peak differential collector swing and gain of the driver at each level."""
    time = data["time"]
    swing, ratio = [], []
    for level in range(count):
        stop = start + (level + 1) * length
        collector = phasor(time, data["drv_col_p"] - data["drv_col_n"], stop - WINDOW, stop, frequency)
        base = phasor(time, data["drv_base_p"] - data["drv_base_n"], stop - WINDOW, stop, frequency)
        if abs(base) == 0:
            raise MeasError(f"no drive at the driver bases at level {level}")
        swing.append(abs(collector))
        ratio.append(abs(collector) / abs(base))
    table = []
    for level in range(count):
        table += [(f"drv_swing_l{level}", swing[level]),
                  (f"drv_comp_l{level}_db", 20 * np.log10(ratio[level] / ratio[0]))]
    return table


def bias(data, count, length, start):
    time = data["time"]
    table = []
    for level in range(count):
        stop = start + (level + 1) * length
        drop = mean(time, data["vcc"] - data["tap3"], stop - WINDOW, stop)
        table.append((f"tap3_drop_l{level}_mv", drop * 1e3))
        for name in CASCODE_BASES:
            table.append((f"{name}_l{level}_v", mean(time, data[name], stop - WINDOW, stop)))
    return table


def idle(data, start):
    """Supply current just before the drive, and its drift over the undriven stretch."""
    time = data["time"]
    if start < 2 * WINDOW:
        raise MeasError("undriven stretch shorter than two 0.5 ns windows")
    first = mean(time, data["icc"], time[0], time[0] + WINDOW)
    last = mean(time, data["icc"], start - WINDOW, start)
    if last <= 0:
        raise MeasError("no supply current before the drive")
    output = mean(time, data["i_out"], start - WINDOW, start)
    return [("icc_idle_ma", last * 1e3), ("idle_drift_pct", (last - first) / last * 100),
            ("iout_idle_ma", output * 1e3)]


# -----------------------------------------------------------------------------
# Output collectors and supply split
# -----------------------------------------------------------------------------
def collectors(data, count, length, start, frequency):
    """Per level: collector swing, fundamental and average collector current a
    side, and the supply current split into output stage, driver and the rest."""
    time = data["time"]
    other = data["icc"] + data["iref1"] + data["iref2"] - data["i_out"] - data["i_drv"]
    rows = []
    for level in range(count):
        first, stop = start + (level + 1) * length - WINDOW, start + (level + 1) * length
        swing = abs(phasor(time, data["out_col_p"] - data["out_col_n"], first, stop, frequency))
        i1 = abs(phasor(time, data["icol_p"] - data["icol_n"], first, stop, frequency)) / 2
        i0 = mean(time, data["icol_p"] + data["icol_n"], first, stop) / 2
        if i0 <= 0:
            raise MeasError(f"no output collector current at level {level}")
        rows.append((swing, i1 * 1e3, i0 * 1e3, i1 / i0,
                     mean(time, data["i_out"], first, stop) * 1e3,
                     mean(time, data["i_drv"], first, stop) * 1e3,
                     mean(time, other, first, stop) * 1e3))
    names = (("col_swing", "_v"), ("col_i1", "_ma"), ("col_i0", "_ma"), ("col_i1_i0", ""),
             ("iout", "_ma"), ("idrv", "_ma"), ("iother", "_ma"))
    return {name: np.array(values) for name, values in zip(names, zip(*rows))}


# -----------------------------------------------------------------------------
# Device stress
# -----------------------------------------------------------------------------
def stress_data(data):
    """Per class, the VCE, VCB and base current (uA) of each bipolar device or
    the VDS and VGS of each switch, failing on any class whose vectors the run
    did not write."""
    missing = {name: sorted(column for column in class_columns(role, devices) if column not in data)
               for name, (role, devices) in STRESS.items()}
    missing = {name: columns for name, columns in missing.items() if columns}
    if missing:
        listing = "; ".join(f"{name} needs {', '.join(columns)}" for name, columns in missing.items())
        raise MeasError(f"pcomp.txt lacks stress columns ({listing}), "
                        "save them in the stress block of benches/pcomp.sp")

    ground = np.zeros_like(data["time"])

    def net(name):
        return ground if name == GROUND else real(data, name)

    classes = {}
    for name, (role, devices) in STRESS.items():
        across = [net(high) - net(low) for _, high, _, low in devices]
        if role == SWITCH:
            gate = [net(control) - net(low) for _, _, control, low in devices]
            classes[name] = (role, across, gate, None)
            continue

        # A base current that reads exactly zero throughout is not a device's
        # own, so it fails rather than passing as no reversal.
        currents = []
        for instance, *_ in devices:
            values = real(data, base_current(instance))
            if not np.any(values):
                raise MeasError(f"stress class {name}: {base_current(instance)} is zero throughout")
            currents.append(values * 1e6)
        junction = [net(high) - net(control) for _, high, control, _ in devices]
        classes[name] = (role, across, junction, currents)
    return classes


def stress(data, count, length, start):
    """Peak VCE and VCB and lowest VCE of each bipolar class over each whole
    level, its least base current in each level's window, the worst of each
    over every level, and the peak VDS and VGS of each switch over the record.

    The kit device's ib carries its junction charge currents in a transient,
    which swing by hundreds of microamperes at 60 GHz. Each base current is
    therefore averaged over the window, which leaves its DC part, the current
    that the bias network must source or sink.
    """
    time = data["time"]
    classes = stress_data(data)
    bipolar = {name: entry for name, entry in classes.items() if entry[0] != SWITCH}
    table, levels_vcb = [], []
    worst = {name: [-np.inf, -np.inf, np.inf] for name in bipolar}
    for level in range(count):
        level_vcb = -np.inf
        first, stop = start + level * length, start + (level + 1) * length
        covered(time, first, stop)
        inside = (time >= first) & (time <= stop)
        for name, (role, vce, vcb, ib) in bipolar.items():
            vce_pk = max(value[inside].max() for value in vce)
            vce_mn = min(value[inside].min() for value in vce)
            vcb_pk = max(value[inside].max() for value in vcb)
            ib_mn = min(mean(time, value, stop - WINDOW, stop) for value in ib)
            table += [(f"vce_{name}_pk_l{level}", vce_pk), (f"vce_{name}_mn_l{level}", vce_mn),
                      (f"vcb_{name}_pk_l{level}", vcb_pk), (f"ib_{name}_mn_l{level}_ua", ib_mn)]
            worst[name] = [max(worst[name][0], vce_pk), max(worst[name][1], vcb_pk), min(worst[name][2], ib_mn)]
            if role == RF:
                level_vcb = max(level_vcb, vcb_pk)
        levels_vcb.append(level_vcb)

    # RF margins
    rf = [worst[name] for name in bipolar if bipolar[name][0] == RF]
    summary = [("bvceo_margin_v", BVCEO - max(vce for vce, _, _ in rf)),
               ("bvcbo_margin_v", BVCBO - max(vcb for _, vcb, _ in rf)),
               ("bvcbo_margin_out_cas_v", BVCBO - worst["out_cas"][1])]

    # every class over every level
    for name, (vce, vcb, ib) in worst.items():
        summary += [(f"pk_vce_{name}_v", vce), (f"pk_vcb_{name}_v", vcb), (f"min_ib_{name}_ua", ib)]
    bias = [name for name in bipolar if bipolar[name][0] == BIAS]
    highest = max(bias, key=lambda name: worst[name][0])
    least = min(bias, key=lambda name: worst[name][2])
    summary += [("bias_vce_max_v", worst[highest][0]), ("bias_ib_min_ua", worst[least][2])]

    # enable switches over the whole record
    switches = {name: entry for name, entry in classes.items() if entry[0] == SWITCH}
    for name, (_, vds, vgs, _) in switches.items():
        summary += [(f"pk_vds_{name}_v", max(value.max() for value in vds)),
                    (f"pk_vgs_{name}_v", max(value.max() for value in vgs))]
    figures = dict(summary)
    summary += [("hv_vds_margin_v", HV_VDS_MAX - max(figures[f"pk_vds_{name}_v"] for name in switches)),
                ("hv_vgs_margin_v", HV_VGS_MAX - max(figures[f"pk_vgs_{name}_v"] for name in switches))]
    notes = [f"highest bias VCE {worst[highest][0]:.4g} V in {highest}",
             f"least bias base current {worst[least][2]:.4g} uA in {least}"]
    return summary + table, np.array(levels_vcb), notes


def headroom(data, count, length, start):
    """Least VCE of the output lower devices in each level's window, at the
    negative peak of the collector swing."""
    time = data["time"]
    devices = STRESS["out_lo"][1]
    least = []
    for level in range(count):
        first, stop = start + (level + 1) * length - WINDOW, start + (level + 1) * length
        least.append(min(extreme(time, data[collector] - data[emitter], first, stop, np.min)
                         for _, collector, _, emitter in devices))
    return np.array(least)


def rating(pins, levels_vcb):
    """Available power of the highest level up to which every RF device's peak
    VCB stays below BVCBO, in dBm."""
    below = levels_vcb < BVCBO
    if not below[0]:
        raise MeasError(f"peak VCB {levels_vcb[0]:.3f} V passes BVCBO at the first level")
    last = len(below) - 1 if below.all() else int(np.argmin(below)) - 1
    return dbm(pins[last])


# -----------------------------------------------------------------------------
# Electrothermal loop gain of the packed cells
# -----------------------------------------------------------------------------
def conductivity(temperature):
    return SILICON_K * (300 / temperature) ** SILICON_EXPONENT


def mutual(distance, temperature):
    """Thermal resistance between point sources on a silicon half space, K/W."""
    return 1 / (2 * np.pi * conductivity(temperature) * distance)


def positions(pitch, halves):
    # cell 1 is the inner cell of each half, and the n half mirrors the p half about the axis
    return {(side, cell): sign * (halves / 2 + (cell - 2) * pitch)
            for side, sign in (("p", -1), ("n", 1)) for cell in CELLS}


def heating(lower, cascode, geometry, temperature):
    """Rise of each lower device per ampere more in every cell, K/A, from the
    lower and cascode VCE of each cell."""
    pitch, stack, halves = geometry
    place = positions(pitch, halves)
    rise = {}
    for cell, where in place.items():
        total = RTH * lower[cell] + mutual(stack, temperature) * cascode[cell]
        for other, there in place.items():
            if other != cell:
                distance = abs(where - there)
                total += (mutual(distance, temperature) * lower[other]
                          + mutual(np.hypot(distance, stack), temperature) * cascode[other])
        rise[cell] = total
    return rise


def thermal(data, count, length, start, ambient, geometry):
    """Loop gain |dVBE/dT| H IC / (NF VT) / (1 + gm R) of the worst lower
    device at each level, from its averages over the level's window, where H
    is its rise per unit current of every cell (own, cascode and neighbours).
    The own-only figure, with Rth VCE in place of H, is kept beside it.

    dVBE/dT at constant IC is (VBE - EA - XIS VT) / T for the VBIC saturation
    current law, taken at the junction temperature that Rth VCE IC gives.
    """
    time = data["time"]
    kelvin = ambient + KELVIN
    table, worst, own = [], [], []
    for level in range(count):
        first, stop = start + (level + 1) * length - WINDOW, start + (level + 1) * length
        current = mean(time, data["icol_p"] + data["icol_n"], first, stop) / 2 / len(CELLS)
        if current <= 0:
            raise MeasError(f"no output cell current at level {level}")

        # cell averages
        lower, cascode, vbe = {}, {}, {}
        for side in SIDES:
            for cell in CELLS:
                mid, emitter = data[f"out_mid_{side}{cell}"], data[f"out_ex_{side}{cell}"]
                lower[side, cell] = mean(time, mid - emitter, first, stop)
                cascode[side, cell] = mean(time, data[f"out_col_{side}"] - mid, first, stop)
                vbe[side, cell] = mean(time, data[f"out_base_{side}"] - emitter, first, stop)
        rise = heating(lower, cascode, geometry, kelvin)

        # The junction temperature is the self-heated one that the bench
        # simulates, because the VBE read from it was taken there.
        gains, selves = [], []
        for cell in lower:
            junction = kelvin + RTH * lower[cell] * current
            thermal_voltage = BOLTZMANN_Q * junction
            slope = (vbe[cell] - EA - XIS * thermal_voltage) / junction
            gm = current / (NF * thermal_voltage)
            factor = abs(slope) * gm / (1 + gm * BALLAST)
            gains.append(factor * rise[cell])
            selves.append(factor * RTH * lower[cell])
        worst.append(max(gains))
        own.append(max(selves))
        table.append((f"etherm_gain_l{level}", worst[-1]))
    return [("etherm_gain_top", worst[-1]), ("etherm_gain_max", max(worst)),
            ("etherm_self_top", own[-1])] + table


def cell_geometry(args):
    """Pitch, stack and halves distances in metres."""
    geometry = tuple(value * 1e-6 for value in (args.pitch_um, args.stack_um, args.halves_um))
    if min(geometry) <= 0:
        raise MeasError("cell distances must be positive")
    if args.halves_um <= 2 * args.pitch_um:
        raise MeasError("the halves overlap, --halves-um must exceed two pitches")
    return geometry


def ambient_temperature(value):
    if value is not None:
        return value
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasError("no temperature: give --temp-c or run under signoff")
    return float(os.environ["SIGNOFF_TEMP"])


# -----------------------------------------------------------------------------
# Spurs
# -----------------------------------------------------------------------------
def spurs(data, count, length, start, frequency):
    """Largest spur under the top level.

    The record runs from the start of the top level's 0.5 ns window to the end
    of the data, so the bench holds the top level long enough (at least 8 ns)
    for the Blackman-Harris window to resolve the 0.5 GHz guard. It is taken
    on the differential output, the output mean and the output-collector mean,
    each against the 60 GHz line of the differential output.
    """
    time = data["time"]
    first = start + count * length - WINDOW
    signals = {"diff": data["out_p"] - data["out_n"],
               "mean": (data["out_p"] + data["out_n"]) / 2,
               "col":  (data["out_col_p"] + data["out_col_n"]) / 2}
    found = spur_dbc(time, signals["diff"], signals, frequency, first, time[-1])
    worst = max(found, key=lambda name: found[name][0])
    return ([("spur_dbc", found[worst][0]), ("spur_ghz", found[worst][1] / 1e9)]
            + [(f"spur_{name}_dbc", value[0]) for name, value in found.items()])


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------
def main(argv=None):
    arguments = parser("compression figures at one frequency")
    arguments.add_argument("--levels", type=int, required=True)
    arguments.add_argument("--level-ns", type=float, required=True)
    arguments.add_argument("--start-ns", type=float, required=True)
    arguments.add_argument("--freq-ghz", type=float, required=True)
    arguments.add_argument("--temp-c", type=float)
    arguments.add_argument("--pitch-um", type=float, required=True, help="cell pitch within a half")
    arguments.add_argument("--stack-um", type=float, required=True, help="lower to cascode device of a cell")
    arguments.add_argument("--halves-um", type=float, required=True, help="middle cell of one half to the other's")
    arguments.add_argument("--stress-only", action="store_true",
                           help="no output power, gain, P1dB, PAE or spurs, for loads other than 50 ohm")
    args = arguments.parse_args(argv)
    ambient = ambient_temperature(args.temp_c)
    geometry = cell_geometry(args)
    if args.levels < 2:
        raise MeasError("at least two levels are needed")

    data = load(folder(args), "pcomp.txt", COLUMNS, "time")
    for name in ("time",) + COLUMNS:
        real(data, name)
    length, start, frequency = args.level_ns * 1e-9, args.start_ns * 1e-9, args.freq_ghz * 1e9
    rows = levels(data, args.levels, length, start, frequency)

    # Output power is read as the fundamental of out_p and out_n into 50 ohm
    # each. Into any other load that is not the delivered power, so
    # --stress-only prints no figure taken from it.
    delivered = not args.stress_only

    # per level and extra columns
    table = []
    for level, (pin, pout, pdc) in enumerate(rows):
        table.append((f"pin_l{level}_dbm", dbm(pin)))
        if delivered:
            table += [(f"pout_l{level}_dbm", dbm(pout)), (f"gain_l{level}_db", dbm(pout) - dbm(pin))]
        table.append((f"pdc_l{level}_mw", pdc * 1e3))
    for name in data:
        for prefix, function in EXTRAS.items():
            if name.startswith(prefix):
                values = real(data, name)
                for level in range(args.levels):
                    stop = start + (level + 1) * length
                    table.append((f"{name[len(prefix):]}_l{level}",
                                  function(data["time"], values, stop - WINDOW, stop)))
    table += driver(data, args.levels, length, start, frequency)
    table += bias(data, args.levels, length, start)
    output = collectors(data, args.levels, length, start, frequency)
    for (name, unit), values in output.items():
        table += [(f"{name}_l{level}{unit}", value) for level, value in enumerate(values)]
    summary = []
    if delivered:
        summary = [("psat_dbm", max(dbm(value) for value in rows[:, 1])),
                   ("gain_lin_db", dbm(rows[0, 1]) - dbm(rows[0, 0]))]
    stressed, levels_vcb, notes = stress(data, args.levels, length, start)
    summary += idle(data, start) + stressed
    summary += thermal(data, args.levels, length, start, ambient, geometry)

    # a failed part still prints the others before the run fails
    errors = []
    if delivered:
        try:
            p1db, pin, pae, pdc = compression(rows)
            lower, share = crossing(rows)
            summary = [("p1db_dbm", p1db), ("pin_p1db_dbm", pin), ("pae_p1db_pct", pae),
                       ("pdc_p1db_mw", pdc * 1e3)] + summary
            summary += [(f"{name}_p1db{unit}", at_point(values, lower, share))
                        for (name, unit), values in output.items()]
            summary += [("out_lo_vce_min_p1db_v",
                         at_point(headroom(data, args.levels, length, start), lower, share))]
        except MeasError as error:
            errors.append(str(error))
    try:
        summary += [("pin_rated_dbm", rating(rows[:, 0], levels_vcb))]
    except MeasError as error:
        errors.append(str(error))
    if delivered:
        try:
            summary += spurs(data, args.levels, length, start, frequency)
        except MeasError as error:
            errors.append(f"spurs: {error}")
    emit(summary + table)
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    if errors:
        raise MeasError("; ".join(errors))


if __name__ == "__main__":
    raise SystemExit(run(main))

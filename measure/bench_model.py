import numpy as np

from measure import model_fit, scenario
from measure.bench_gaincode import held
from measure.spice import Session, card, need
from measure.wave import MeasureError, emit, load, load_complex

CHARGE = 160e-15
CHARGE_TIME = 100e-9
SLOW_FIT_CHARGE = 80e-15        # the slow copy of 160 fC
FAST_FIT_CHARGE = 50e-15        # the trigger charge on the fast copy
SLOW_SECTIONS = 4
FAST_SECTIONS = 2
FIT_STEP = 0.25e-9
SLOW_COPY = 0.5                 # slow copy of the N1 current, as drawn
IF_LEVEL = 1.86                 # IF in rig_slow

# The cell's swing at IS or IF is fitted up to this long after the charge, past the hold
CELL_WINDOW = 150e-9

# A fit window of 500 ns cannot tell a cell time constant above about 2 us from a longer one, and
# the slow cell's servo ends its tail in a ramp, not an exponential, so a longer window fits worse.
SLOW_CELL_MAX = 2e-6
FAST_CELL_MAX = 2e-6

ZIN_BAND = (1e6, 20e6)
MIRROR_BAND = 150e6
CONDUCTANCE_BAND = (0.3e6, 3e6)

SLOW_GUESS = dict(transimpedance=5e4, tau_cell=1e-6, tau_zero=200e-9, tau_pole=100e-9, tau=35e-9)
FAST_GUESS = dict(transimpedance=3e5, tau_cell=200e-9, tau_zero=25e-9, tau_pole=25e-9, tau=25e-9)

TRACK = "VTRK TRACKS 0 pwl(0 {vddd} {t_q+hold_delay} {vddd} {t_q+hold_delay+1n} 0)"
# The servo leaves its wake mode at 10 ns, 90 ns before the charge, as in the gain-code bench
FILTER = "VFIL FILS 0 pwl(0 0 10n 0 11n {vddd})"
SUPPLIES = "VDDA VDDA 0 {vdd}\nVDDD VDDD 0 {vddd}\nVLOW LOW 0 0"
# Where Newton, gmin and source stepping fail, the transient that finds the operating point takes
# 10 ns steps: the 100 ns default stops on the input loop with a timestep too small
OPTRAN = "optran 1 1 1 10n 10u 0"
# The fast cell's servo settles from zero through its gate filter, as in the trigger bench
OPTRAN_FAST = "optran 1 1 1 10n 30u 0"


def gain_sources(code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join(f"VB{bit} GS{bit} 0 {{{value}*vddd}}" for bit, value in enumerate(bits))


def held_pair(session, name, rig, charges=(CHARGE, 0.0), code=0, extra=""):
    """Held amplitudes of a slow rig for a list of charges, a fresh transient each."""
    runs = "\n".join(f"""alterparam charge = {charge:.6g}
reset
tran 0.2n 0.6u 0 0.5n
wrdata {name}_{index}.txt v(tracks) v(outq) v(xq.mon)""" for index, charge in enumerate(charges))
    values = session.run(name, f"Slow path of {rig} at gain code {code}", f"""
{extra}
.param t_q={CHARGE_TIME:g} charge=0
{SUPPLIES}
{gain_sources(code)}
{TRACK}
{FILTER}
CDET IN 0 20p
XQ IN anode q={{charge}} t0={{t_q}}
XSP IN GS0 GS1 GS2 GS3 TRACKS FILS OUTQ VDDA VDDD {rig}
.control
{OPTRAN}
op
let is_rest = v(xsp.is)
let slow_rest = v(xsp.slow) - v(xsp.vhalf)
echo "is_rest_v = $&is_rest"
echo "slow_offset_v = $&slow_rest"
save v(outq) v(tracks) v(xq.mon)
{runs}
.endc""")
    amplitudes = [held(session.path(f"{name}_{index}.txt")) for index in range(len(charges))]
    return amplitudes, values


def preamp(session, is_level, code=0):
    """Input impedance, current gains, mirror poles and output conductances of the preamplifier."""
    name = f"preamp_code{code}"
    values = session.run(name, f"Preamplifier alone at gain code {code}, AC into IN, then into IF and IS", f"""
.param ac_in=1 ac_out=0
{SUPPLIES}
{gain_sources(code)}
CDET INJ 0 20p
IAC 0 INJ dc 0 ac {{ac_in}}
VIF IF 0 dc {IF_LEVEL} ac {{ac_out}}
VIS IS 0 dc {is_level:.6g} ac {{ac_out}}
XPA INJ IF IS GS0 GS1 GS2 GS3 VDDA VDDD rig_preamp
.control
{OPTRAN}
op
let v_in = v(xpa.in)
let i_fast = -i(vif)
let i_slow = -i(vis)
echo "in_rest_v = $&v_in"
echo "copy_fast_a = $&i_fast"
echo "copy_slow_a = $&i_slow"
ac dec 20 100k 1g
wrdata {name}_in.txt v(xpa.in) i(v.xpa.vin) i(vis) i(vif)
alterparam ac_in = 0
alterparam ac_out = 1
reset
ac dec 20 100k 1g
wrdata {name}_out.txt i(vis) i(vif)
.endc""")
    v_in, i_fast, i_slow = need(values, "in_rest_v", "copy_fast_a", "copy_slow_a")
    data = load_complex(session.path(f"{name}_in.txt"), ["in", "current", "slow", "fast"])
    frequency, current = data["current"]
    if np.any(np.abs(current) == 0):
        raise MeasureError(f"{name}: no AC current into IN")
    # The AC current goes into IN, against the anode's, so the copies' sink currents fall with it
    impedance = data["in"][1] / current
    slow, fast = data["slow"][1] / current, data["fast"][1] / current
    r_in, l_in = model_fit.fit_impedance(frequency, impedance, ZIN_BAND)
    slow_dc, f_mirror, q_mirror = model_fit.fit_pole_pair(frequency, slow, MIRROR_BAND)
    fast_dc = float(fast[0].real)
    if fast_dc <= 0:
        raise MeasureError(f"{name}: the fast copy carries no signal")
    gain = slow_dc / SLOW_COPY / (1 + code / 8)

    # A volt on IF and IS drives a current into each copy
    drain = load_complex(session.path(f"{name}_out.txt"), ["slow", "fast"])
    g_slow = model_fit.conductance(*drain["slow"], CONDUCTANCE_BAND, sign=-1)
    g_fast = model_fit.conductance(*drain["fast"], CONDUCTANCE_BAND, sign=-1)
    return {
        "v_in": v_in, "r_in": r_in, "l_in": l_in, "gain": gain, "f_mirror": f_mirror,
        "q_mirror": q_mirror, "copy_fast": fast_dc / slow_dc * SLOW_COPY, "copy_slow": SLOW_COPY,
        "g_fast": g_fast, "g_slow": g_slow, "i_fast": i_fast, "i_slow": i_slow,
    }


def shaper_response(session, name, title, body, columns, fit_charge, end):
    """Response of a shaper alone to a pulse of fit_charge, less the same run without it."""
    runs = []
    for index, charge in enumerate((fit_charge, 0.0)):
        runs.append(f"""alterparam charge = {charge:.6g}
reset
tran 0.2n {end:g} 0 0.5n
wrdata {name}_{index}.txt {columns} i(vam)""")
    values = session.run(name, title, body.replace("RUNS", "\n".join(runs)))
    names = ["out", "cell", "current"]
    pulse, empty = (load(session.path(f"{name}_{index}.txt"), names) for index in (0, 1))
    start = CHARGE_TIME - 30e-9
    grid = np.arange(start, end - 1e-9, FIT_STEP)
    signal = {key: np.interp(grid, *pulse[key]) - np.interp(grid, *empty[key]) for key in names}
    return grid, signal, values


def fit_shaper(grid, signal, sections, guess, tau_cell_max, pole_zero=True):
    params, rms = model_fit.fit_shaper(grid, signal["current"], signal["out"], sections, guess, tau_cell_max,
                                       pole_zero)
    window = grid <= CHARGE_TIME + CELL_WINDOW
    params["r_cell"] = model_fit.fit_cell(grid[window], signal["current"][window], signal["cell"][window],
                                          params["tau_cell"])
    return params, rms


def slow_shaper(session, i_copy):
    grid, signal, _ = shaper_response(
        session, "shaper_slow", "Slow shaper alone, a pulse into IS and none", f"""
.param t_q={CHARGE_TIME:g} charge=0
{SUPPLIES}
VTRK TRACKS 0 {{vddd}}
{FILTER}
XQ PULL anode q={{charge}} t0={{t_q}}
VAM IS PULL 0
XSS IS TRACKS FILS OUTQ VDDA VDDD rig_shaper_slow i_copy={i_copy:.6g}
.control
{OPTRAN}
save v(xss.slow) v(is) i(vam)
RUNS
.endc""", "v(xss.slow) v(is)", SLOW_FIT_CHARGE, 0.6e-6)
    return fit_shaper(grid, signal, SLOW_SECTIONS, SLOW_GUESS, SLOW_CELL_MAX)


def fast_shaper(session, i_copy):
    grid, signal, values = shaper_response(
        session, "shaper_fast", "Fast shaper alone, a pulse into IF and none", f"""
.param t_q={CHARGE_TIME:g} charge=0
{SUPPLIES}
XQ PULL anode q={{charge}} t0={{t_q}}
VAM IF PULL 0
XSF IF VDDA VDDD rig_shaper_fast i_copy={i_copy:.6g}
.control
{OPTRAN_FAST}
op
let if_rest = v(if)
let fast_offset = v(xsf.fast) - v(xsf.vreff)
echo "if_rest_v = $&if_rest"
echo "fast_offset_v = $&fast_offset"
save v(xsf.fast) v(if) i(vam)
RUNS
.endc""", "v(xsf.fast) v(if)", FAST_FIT_CHARGE, 0.4e-6)
    params, rms = fit_shaper(grid, signal, FAST_SECTIONS, FAST_GUESS, FAST_CELL_MAX, pole_zero=False)
    if_rest, offset = need(values, "if_rest_v", "fast_offset_v")
    return params, rms, if_rest, offset


def shaper_card(name, module, params, v_return, v_offset):
    return card(name, module, {
        "v_return": v_return, "r_cell": params["r_cell"], "tau_cell": params["tau_cell"],
        "gain": params["transimpedance"] / params["r_cell"], "tau_zero": params["tau_zero"],
        "tau_pole": params["tau_pole"], "tau": params["tau"], "v_offset": v_offset,
    })


def preamp_card(name, params, code, v_if, v_is):
    keys = ("v_in", "r_in", "l_in", "gain", "f_mirror", "q_mirror", "copy_fast", "copy_slow", "g_fast", "g_slow")
    return card(name, "preamp_va", dict({key: params[key] for key in keys}, code=code, v_if=v_if, v_is=v_is))


class Model:
    """The model's parameters at one corner, taken from block runs of the circuit."""

    def __init__(self, session, codes=(0,)):
        self.session = session
        amplitudes, levels = held_pair(session, "path_circuit", "rig_slow")
        self.circuit = amplitudes[0] - amplitudes[1]
        self.circuit_pedestal = amplitudes[1]
        self.is_rest, self.slow_offset = need(levels, "is_rest_v", "slow_offset_v")
        self.preamp = {code: preamp(session, self.is_rest, code) for code in codes}
        base = self.preamp[codes[0]]
        self.slow, self.slow_rms = slow_shaper(session, base["i_slow"])
        self.fast, self.fast_rms, self.if_rest, self.fast_offset = fast_shaper(session, base["i_fast"])

    def cards(self, code=0):
        return "\n".join([
            preamp_card("mpre", self.preamp[code], code, self.if_rest, self.is_rest),
            shaper_card("mslow", "shaper_slow_va", self.slow, self.is_rest, self.slow_offset),
            shaper_card("mfast", "shaper_fast_va", self.fast, self.if_rest, self.fast_offset),
        ])

    def held(self, name, charges, code=0):
        """Held amplitudes of the slow path on the model for a list of charges."""
        amplitudes, _ = held_pair(self.session, name, "rig_model", charges, code, self.cards(code))
        return amplitudes

    def figures(self):
        pre = self.preamp[min(self.preamp)]
        return {
            "preamp_r_in_ohm": pre["r_in"],
            "preamp_l_in_nh": pre["l_in"] * 1e9,
            "preamp_gain": pre["gain"],
            "preamp_fast_copy": pre["copy_fast"],
            "preamp_f_mirror_mhz": pre["f_mirror"] * 1e-6,
            "preamp_q_mirror": pre["q_mirror"],
            "preamp_slow_copy_ua": pre["i_slow"] * 1e6,
            "preamp_slow_copy_kohm": 1e-3 / pre["g_slow"],
            "slow_transimpedance_kohm": self.slow["transimpedance"] * 1e-3,
            "slow_r_cell_kohm": self.slow["r_cell"] * 1e-3,
            "slow_tau_cell_ns": self.slow["tau_cell"] * 1e9,
            "slow_tau_zero_ns": self.slow["tau_zero"] * 1e9,
            "slow_tau_pole_ns": self.slow["tau_pole"] * 1e9,
            "slow_tau_ns": self.slow["tau"] * 1e9,
            "slow_fit_rms_pct": self.slow_rms,
            "fast_transimpedance_kohm": self.fast["transimpedance"] * 1e-3,
            "fast_r_cell_kohm": self.fast["r_cell"] * 1e-3,
            "fast_tau_cell_ns": self.fast["tau_cell"] * 1e9,
            "fast_tau_ns": self.fast["tau"] * 1e9,
            "fast_fit_rms_pct": self.fast_rms,
        }


def main():
    model = Model(Session())
    amplitudes = model.held("path_model", (CHARGE, 0.0))
    on_model = amplitudes[0] - amplitudes[1]
    if model.circuit <= 0 or on_model <= 0:
        raise MeasureError("a path holds no positive amplitude for 160 fC")

    print("# model: fitted to the extracted preamplifier and the schematic shapers at this corner")
    for name, value in model.figures().items():
        emit(name, value)
    print("# circuit: extracted preamplifier, schematic shaper, track-and-hold and bias")
    emit("held_circuit_mv", model.circuit * 1e3)
    emit("pedestal_circuit_mv", model.circuit_pedestal * 1e3)
    print("# model: Verilog-A preamplifier and shapers, schematic track-and-hold and bias")
    emit("held_model_mv", on_model * 1e3)
    emit("pedestal_model_mv", amplitudes[1] * 1e3)
    emit("slow_error_pct", abs(on_model / model.circuit - 1) * 100)


if __name__ == "__main__":
    scenario.main_guard(main)

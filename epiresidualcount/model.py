"""Behavioural model of the residual-time-counting channel.

Each reset removes the packet

    Q0 = (v_trip - v_start) (Cf + (C_in + Cf) / A0),     v_trip = vth + v_os,comp,

where v_start is the integrator output after a forced reset and the OTA's
finite gain A0 makes the input node take its share.  A natural reset also
leaves the residue r, so the period is

    P = (Q0 + r) / I + t_r,     t_r = t_d + t_p + T_x,     T_x = C_in C_o / (Cf gm),

and the first interval after the forced reset, which carries no residue, is
P - r / I.  The residue changes with current, so the dead time solved from the
5 nA and 20 nA periods is t_r + (r(20 nA) - r(5 nA)) / 15 nA.  I is the photocurrent plus the input leakage.  The logic counts the
resets N that rise before the window closes, then the clock cycles n to the
next one and the half cycle h in which it came, and the fused code is
Tc (N + 1) / T with T = Tc - 1/f + (n + h/2 - D + 1/4) / f, which removes the
logic's capture latency D and centres the rounding.
"""

import math
import sys
from dataclasses import MISSING, dataclass, fields, replace
from pathlib import Path

from epiresidualcount import fusion
from epiresidualcount.fusion import CAPTURE_LATENCY, CLOCK_HZ, FIT_CURRENT, WINDOW_CYCLES, WINDOW_S, fused_code

COUNT_MAX = 0xFFFF

# last clock edge, counted from frc falling, at which a rising reset still goes into N
WINDOW_LAST_EDGE = WINDOW_CYCLES - 1 - CAPTURE_LATENCY


class ParameterError(Exception):
    """A parameter file that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    cf: float            # feedback capacitor, F
    c_in: float          # detector and OTA input, F
    c_out: float         # integrator output node, F
    gm: float            # OTA transconductance, S
    a0: float            # OTA gain at DC
    v_trip: float        # threshold, V
    comp_offset: float   # comparator offset, V
    v_ref: float         # reset reference, V
    ota_offset: float    # OTA offset, V
    injection: float     # output step when the switch opens, V
    t_d: float           # crossing to switch closing, s
    t_p: float           # reset pulse, s
    residue: float       # charge left by a natural reset at FIT_CURRENT, C
    leakage: float       # input leakage, drawn like the photocurrent, A
    residue_slope: float = 0.0   # change of the residue with current, C/A
    t_p_forced: float = None     # forced reset from frc falling to the switch opening, s
    noise: float = 0.0           # comparator input noise, V rms
    frc_delay: float = 0.0       # clock edge to frc at the switch, s
    t_boost: float = 0.0         # boost from the switch closing, s
    comp_offset_sigma: float = 0.0   # V
    ota_offset_sigma: float = 0.0    # V
    boost_step_sigma: float = 0.0    # OTA offset change from boost to static bias, V

    @property
    def v_start(self):
        return self.v_ref + self.ota_offset + self.injection

    @property
    def packet(self):
        swing = self.v_trip + self.comp_offset - self.v_start
        return swing * (self.cf + (self.c_in + self.cf) / self.a0)

    @property
    def handover(self):
        return self.c_in * self.c_out / (self.cf * self.gm)

    @property
    def reset_time(self):
        return self.t_d + self.t_p + self.handover

    def residue_at(self, current):
        return self.residue + self.residue_slope * (current - FIT_CURRENT)

    def period(self, current):
        return (self.packet + self.residue_at(current)) / (current + self.leakage) + self.reset_time

    def first_interval(self, current):
        """Clock edge of frc falling to the first reset, which follows a forced reset without residue."""
        forced = self.t_p if self.t_p_forced is None else self.t_p_forced
        ramp = self.packet / (current + self.leakage)
        return self.frc_delay + forced + self.handover + ramp + self.t_d


# design values at typical, for stimulus where no block run is at hand
NOMINAL = Parameters(cf=50e-15, c_in=11.2e-12, c_out=36e-15, gm=1.3e-3, a0=3000.0, v_trip=1.2,
                     comp_offset=0.0, v_ref=0.6, ota_offset=0.0, injection=0.0, t_d=10e-9, t_p=25e-9,
                     residue=0.0, leakage=0.0)


# name and scale of each parameter as the model bench prints it
PRINTED = {
    "cf": ("cf_ff", 1e-15),
    "c_in": ("c_in_pf", 1e-12),
    "c_out": ("c_out_ff", 1e-15),
    "gm": ("gm_us", 1e-6),
    "a0": ("a0", 1.0),
    "v_trip": ("v_trip_v", 1.0),
    "comp_offset": ("comp_offset_mv", 1e-3),
    "v_ref": ("v_ref_v", 1.0),
    "ota_offset": ("ota_offset_mv", 1e-3),
    "injection": ("injection_mv", 1e-3),
    "t_d": ("t_d_ns", 1e-9),
    "t_p": ("t_p_ns", 1e-9),
    "residue": ("residue_fc", 1e-15),
    "leakage": ("leakage_pa", 1e-12),
    "residue_slope": ("residue_slope_fc_per_na", 1e-6),
    "t_p_forced": ("t_p_forced_ns", 1e-9),
    "noise": ("noise_uv", 1e-6),
    "frc_delay": ("frc_delay_ns", 1e-9),
    "t_boost": ("t_boost_ns", 1e-9),
    "comp_offset_sigma": ("comp_offset_sigma_mv", 1e-3),
    "ota_offset_sigma": ("ota_offset_sigma_mv", 1e-3),
    "boost_step_sigma": ("boost_step_sigma_uv", 1e-6),
}


def printed(parameters):
    return {label: getattr(parameters, name) / scale for name, (label, scale) in PRINTED.items()
            if getattr(parameters, name) is not None}


def from_printed(figures, source="figures"):
    """Parameters from the figures that the model bench prints, other figures ignored."""
    values = {name: figures[label] * scale for name, (label, scale) in PRINTED.items() if label in figures}
    return parameters_from(values, source)


def read_parameters(path):
    """Parameters from a log of "name = value" lines in the printed units."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    labels = {label for label, _ in PRINTED.values()}
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, text = line.partition("=")
        if not equals or name.strip() not in labels:
            continue
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"{path} line {number} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path} line {number} is not finite: {line.strip()}")
        figures[name.strip()] = value
    return from_printed(figures, str(path))


def parameters_from(values, source="parameters"):
    required = {field.name for field in fields(Parameters) if field.default is MISSING}
    missing = sorted(required - set(values))
    if missing:
        raise ParameterError(f"{source} lacks {', '.join(missing)}")
    result = Parameters(**values)
    for name in ("cf", "c_in", "c_out", "gm", "a0", "t_d", "t_p", "t_p_forced"):
        if getattr(result, name) is not None and getattr(result, name) <= 0:
            raise ParameterError(f"{source} gives {name} = {getattr(result, name)}, which must be positive")
    if result.packet <= 0:
        raise ParameterError(f"{source} gives no positive packet")
    return result


# pulse train and the logic's counts

def reset_times(current, parameters, stop):
    """Rising reset pulses up to stop, timed from the clock edge at which frc falls."""
    if current + parameters.leakage <= 0:
        return []
    times = [parameters.first_interval(current)]
    period = parameters.period(current)
    while times[-1] + period <= stop:
        times.append(times[-1] + period)
    return [time for time in times if time <= stop]


def counts(resets):
    """N, n, h and no_pulse that the logic gives for resets timed from the clock edge at which frc falls.

    A reset rising within a clock period before edge k is sampled there and
    reaches the counters CAPTURE_LATENCY edges later.  h is 1 where the reset
    that ends n rose after the falling edge half a period before its edge k,
    and 0 where n saturates.  A reset exactly at an edge is sampled there.
    """
    period = 1 / CLOCK_HZ
    sampled = [(math.ceil(time / period - 1e-9), math.ceil(2 * time / period - 1e-9)) for time in resets]
    pulses = min(sum(edge <= WINDOW_LAST_EDGE for edge, _ in sampled), COUNT_MAX)
    later = [(edge, half_edge) for edge, half_edge in sampled if edge > WINDOW_LAST_EDGE]
    if not later or later[0][0] - WINDOW_LAST_EDGE - 1 > COUNT_MAX:
        return pulses, COUNT_MAX, 0, True
    edge, half_edge = later[0]
    cycles = edge - WINDOW_LAST_EDGE - 1
    half = int(half_edge == 2 * edge and cycles != COUNT_MAX)
    return pulses, cycles, half, False


@dataclass
class Prediction:
    current: float
    pulses: int
    cycles: int
    half: int
    no_pulse: bool
    true_elapsed: float  # frc falling to reset N + 1, s

    @property
    def code(self):
        return 0.0 if self.no_pulse else fused_code(self.pulses, self.cycles, self.half)

    @property
    def exact_code(self):
        return 0.0 if self.no_pulse else WINDOW_S * (self.pulses + 1) / self.true_elapsed


def predict(current, parameters):
    """N, n, h and the elapsed time that sets the fused code."""
    horizon = WINDOW_S + (COUNT_MAX + WINDOW_CYCLES) / CLOCK_HZ
    resets = reset_times(current, parameters, horizon)
    pulses, cycles, half, no_pulse = counts(resets)
    elapsed = math.inf if no_pulse else resets[pulses] - parameters.frc_delay
    return Prediction(current, pulses, cycles, half, no_pulse, elapsed)


def line_error(parameters, current, exact=True):
    """Error of the code at current against the line through the code at the fit current."""
    attribute = "exact_code" if exact else "code"
    code = getattr(predict(current, parameters), attribute)
    fit = getattr(predict(FIT_CURRENT, parameters), attribute)
    return fusion.line_error(code, current, fit)


def worst_line_error(parameters, current):
    """Largest error against the line with both conversions' clock rounding at either end of its bound."""
    return fusion.worst(fusion.rounding_extremes(predict(current, parameters), predict(FIT_CURRENT, parameters)))


def describe(parameters):
    """Derived figures in the units that the benches print."""
    return {"packet_fc": 1e15 * parameters.packet,
            "swing_mv": 1e3 * (parameters.v_trip + parameters.comp_offset - parameters.v_start),
            "handover_ns": 1e9 * parameters.handover,
            "reset_time_ns": 1e9 * parameters.reset_time,
            "residue_pct": 100 * parameters.residue / parameters.packet}


# error breakdown

TERMS = {
    "dead time": {"t_d": 0.0, "t_p": 0.0, "c_out": 0.0},
    "residue": {"residue": 0.0, "residue_slope": 0.0},
    "leakage": {"leakage": 0.0},
    "finite gain": {"a0": math.inf},
    "comparator offset": {"comp_offset": 0.0},
    "ota offset": {"ota_offset": 0.0},
    "switch injection": {"injection": 0.0},
}


def breakdown(parameters, current):
    """Share of each term in the error against the line, each taken out alone, in percent."""
    total = line_error(parameters, current)
    shares = {}
    for name, changes in TERMS.items():
        shares[name] = 100 * (total - line_error(replace(parameters, **changes), current))
    shares["clock rounding"] = 100 * (line_error(parameters, current, exact=False) - total)
    shares["total"] = 100 * total
    return shares


def mismatch_sigmas(parameters, current):
    """Code sigma of each mismatch term as a share of the code, and their root sum of squares.

    The offsets move the swing.  A boost step is left on the input, decayed by
    the static loop over the time from boost end to the switch opening, and
    lengthens every period but the first as a residue does.
    """
    settle = math.exp(-(parameters.t_p - parameters.t_boost) * parameters.gm / parameters.c_in)
    moved = {
        "comparator offset": replace(parameters, comp_offset=parameters.comp_offset + parameters.comp_offset_sigma),
        "ota offset": replace(parameters, ota_offset=parameters.ota_offset + parameters.ota_offset_sigma),
        "boost step": replace(parameters, residue=parameters.residue
                              + parameters.c_in * parameters.boost_step_sigma * settle),
    }
    code = predict(current, parameters).exact_code
    shares = {term: abs(predict(current, changed).exact_code / code - 1) for term, changed in moved.items()}
    shares["all"] = math.sqrt(sum(share ** 2 for share in shares.values()))
    return shares


def noise_sigma(parameters, current):
    """Code sigma from comparator noise, as a share of the code.

    An estimate, because ngspice has no periodic noise analysis: the input noise
    from .noise moves each crossing by v_n Cf / I, and the charge integrated
    meanwhile is reset with the packet, so the N + 1 periods add their jitter.
    """
    prediction = predict(current, parameters)
    if prediction.no_pulse:
        return 0.0
    jitter = parameters.noise * parameters.cf / (current + parameters.leakage)
    return math.sqrt(prediction.pulses + 1) * jitter / prediction.true_elapsed


def report(parameters, currents):
    lines = [f"{name} = {value:.6g}" for name, value in describe(parameters).items()]
    for current in currents:
        prediction = predict(current, parameters)
        lines.append(f"{1e9 * current:g} nA: N = {prediction.pulses}, n = {prediction.cycles}, h = {prediction.half}, "
                     f"code {prediction.code:.5g}, exact {prediction.exact_code:.5g}, "
                     f"line error {100 * worst_line_error(parameters, current):+.3f}% at worst")
        for term, share in breakdown(parameters, current).items():
            lines.append(f"    {term}: {share:+.3f}%")
        for term, share in mismatch_sigmas(parameters, current).items():
            lines.append(f"    {term}, sigma: {100 * share:.3f}%")
        lines.append(f"    comparator noise, sigma: {100 * noise_sigma(parameters, current):.4f}% (estimate)")
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m epiresidualcount.model MODEL_LOG CURRENT_NA...", file=sys.stderr)
        return 2
    try:
        parameters = read_parameters(argv[0])
        currents = [1e-9 * float(text) for text in argv[1:]]
    except (ParameterError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(parameters, currents)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""PMOS threshold shift under NBTI: equation (1), parameter sets and mission profiles."""

from __future__ import annotations

import dataclasses
import math
from fractions import Fraction
from pathlib import Path

from arbti import config, spice

SETS = config.DATA / "nbti"
PROFILES = config.DATA / "profiles"

CHARGE = 1.602176634e-19            # C, elementary charge
BOLTZMANN = 8.617333262e-5          # eV/K
EPSILON_OX = 3.453133e-11 * 1e-9    # F/nm, oxide permittivity
KELVIN = 273.15
YEAR = 365.25 * 86400.0             # s

# Units a parameter set must declare; equation (1) mixes t_ox with C, so all lengths are nm.
UNITS = {"Ea": "eV", "E0": "V/nm", "K": "s^-0.25 C^-0.5 nm^-2", "xi1": "1", "xi2": "1",
         "T0": "s/nm^2", "t_e": "nm"}


class NbtiError(ValueError):
    """An input lies outside what the threshold-shift model accepts."""


# Parameter sets

@dataclasses.dataclass(frozen=True)
class ParameterSet:
    name: str
    n: Fraction
    activation: float       # Ea, eV
    field: float            # E0, V/nm
    K: float                # s^-0.25 C^-0.5 nm^-2
    xi1: float
    xi2: float
    T0: float               # s/nm^2
    t_e: float | None       # nm; None means t_e = t_ox
    source: str


def parse_n(value, where: str) -> Fraction:
    """An exponent given as "1/6", a Fraction or a float close to a small fraction."""
    try:
        if isinstance(value, (str, Fraction)):
            n = Fraction(value)
        else:
            n = Fraction(value).limit_denominator(64)
    except (TypeError, ValueError, ZeroDivisionError):
        raise NbtiError(f"{where}: n must be a fraction such as \"1/6\", not {value!r}") from None
    if not 0 < n < 1:
        raise NbtiError(f"{where}: n must lie between 0 and 1, not {n}")
    return n


def finite(value, what: str) -> float:
    """A number read from a file; nan and inf would pass every comparison check after it."""
    if not math.isfinite(value):
        raise config.ConfigError(f"{what} must be a finite number, not {value}")
    return float(value)


def load_parameter_set(name: str, n=None, folder: Path = SETS) -> ParameterSet:
    """Read data/nbti/<name>.toml; asking for an n the set was not fitted for is an error."""
    path = Path(folder) / f"{name}.toml"
    table = config.load_toml(path)
    where = str(path)

    fitted = parse_n(config.require(table, "n", where, str), f"{where}: 'n'")
    source = config.require(table, "source", where, str)
    constants = config.require(table, "constants", where, dict)
    units = config.require(table, "units", where, dict)
    inner = f"{where}: [constants]"

    for key, unit in UNITS.items():
        declared = config.require(units, key, f"{where}: [units]", str)
        if declared != unit:
            raise config.ConfigError(f"{where}: [units] '{key}' is '{declared}', the model needs '{unit}'")

    values = {key: finite(config.require(constants, key, inner), f"{inner}: '{key}'")
              for key in UNITS if key != "t_e"}
    for key in ("Ea", "E0", "K", "T0"):
        if values[key] <= 0:
            raise config.ConfigError(f"{inner}: '{key}' must be positive, not {values[key]}")
    for key in ("xi1", "xi2"):
        if values[key] < 0:
            raise config.ConfigError(f"{inner}: '{key}' must not be negative, not {values[key]}")

    t_e = config.require(constants, "t_e", inner, (int, float, str))
    if isinstance(t_e, str):
        if t_e != "t_ox":
            raise config.ConfigError(f"{inner}: 't_e' is a length in nm or \"t_ox\", not {t_e!r}")
        t_e = None
    elif finite(t_e, f"{inner}: 't_e'") <= 0:
        raise config.ConfigError(f"{inner}: 't_e' must be positive, not {t_e}")

    requested = fitted if n is None else parse_n(n, "requested n")
    if requested != fitted:
        raise NbtiError(f"parameter set '{name}' ({path}) was fitted for n = {fitted} and gives volts"
                        f" for that n only; n = {requested} needs its own set")

    return ParameterSet(name=name, n=fitted, activation=values["Ea"], field=values["E0"],
                        K=values["K"], xi1=values["xi1"], xi2=values["xi2"], T0=values["T0"],
                        t_e=None if t_e is None else float(t_e), source=source)


# Mission profiles

@dataclasses.dataclass(frozen=True)
class Profile:
    name: str
    suffix: str
    years: float
    temperature: float              # °C during stress
    vdd: float | None               # V; None means the flavour's nominal Vdd
    period: float                   # T_clk, s
    probability: float              # P(X = 1) of an input without an override
    inputs: dict[str, float] = dataclasses.field(default_factory=dict)

    @property
    def seconds(self) -> float:
        return self.years * YEAR

    @property
    def kelvin(self) -> float:
        return self.temperature + KELVIN


def unit_fraction(value: float, what: str) -> float:
    """A probability or duty cycle, which must lie in [0, 1] exactly."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise NbtiError(f"{what} must be a number in [0, 1], not {value!r}")
    if not 0.0 <= value <= 1.0:
        raise NbtiError(f"{what} is {value!r}, outside [0, 1]")
    return float(value)


def load_profile(name: str, folder: Path = PROFILES) -> Profile:
    """Read data/profiles/<name>.toml; its suffix must be a plain word that no other profile of
    the folder uses, because the suffix names the aged corner that the profile writes."""
    path = Path(folder) / f"{name}.toml"
    table = config.load_toml(path)
    where = str(path)

    suffix = config.check_suffix(config.require(table, "suffix", where, str), where)

    vdd = config.require(table, "vdd", where, (int, float, str))
    if isinstance(vdd, str):
        if vdd != "nominal":
            raise config.ConfigError(f"{where}: 'vdd' is a value in V or \"nominal\", not {vdd!r}")
        vdd = None
    elif finite(vdd, f"{where}: 'vdd'") <= 0:
        raise config.ConfigError(f"{where}: 'vdd' must be positive, not {vdd}")

    years = finite(config.require(table, "years", where), f"{where}: 'years'")
    period = finite(config.require(table, "period", where), f"{where}: 'period'")
    if years <= 0 or period <= 0:
        raise config.ConfigError(f"{where}: 'years' and 'period' must be positive")
    temperature = config.temperature(config.require(table, "temperature", where), where)

    probability = unit_fraction(config.require(table, "probability", where), f"{where}: 'probability'")
    inputs = {pin: unit_fraction(value, f"{where}: [inputs] '{pin}'")
              for pin, value in table.get("inputs", {}).items()}

    # Suffix unique in the folder
    for other in sorted(path.parent.glob("*.toml")):
        if other != path and sibling_suffix(other) == suffix:
            raise config.ConfigError(f"{path}: suffix '{suffix}' is also the suffix of {other}; two"
                                     " profiles with one suffix write the same aged corner")

    return Profile(name=name, suffix=suffix, years=years, temperature=temperature,
                   vdd=None if vdd is None else float(vdd), period=period,
                   probability=probability, inputs=inputs)


def remarks(profile: Profile, *flavours: str | dict) -> list[str]:
    """Model extrapolation in the profile's stress temperature and, on each flavour, its stress supply."""
    found = config.temperature_remarks(profile.temperature, "stress temperature")
    for flavour in flavours:
        device = config.flavour(flavour) if isinstance(flavour, str) else flavour
        vdd = device["vdd"] if profile.vdd is None else profile.vdd
        found += [remark for remark in config.supply_remarks(vdd, device) if remark not in found]
    return found


def sibling_suffix(path: Path) -> str | None:
    """The suffix of another file in a profile folder, or None when it holds none.

    A file that does not read as TOML, or has no suffix, cannot be loaded as a profile and so
    can never write an aged corner; we pass over it here and let its own load fail.
    """
    try:
        table = config.load_toml(path)
    except config.ConfigError:
        return None
    suffix = table.get("suffix")
    return suffix if isinstance(suffix, str) else None


def duty(profile: Profile, pin: str | None = None) -> float:
    """Stress fraction of a PMOS whose gate is driven by `pin`: 1 - P(pin = 1)."""
    probability = profile.inputs.get(pin, profile.probability)
    probability = unit_fraction(probability, f"profile '{profile.name}': P({pin or 'input'} = 1)")
    return unit_fraction(1.0 - probability, f"profile '{profile.name}': duty of {pin or 'input'}")


# Equation (1)

def shift_terms(vth: float, tox: float, vgs: float, kelvin: float, seconds: float, duty: float,
                period: float, parameters: ParameterSet) -> dict[str, float]:
    """The shift of equation (1) in V with every intermediate; lengths in nm.

    At a duty of exactly 1 the stress never pauses, and the static form (Kv^2 t)^n replaces
    equation (1), which describes alternating stress and would depend on T_clk there. Below one
    period T_clk equation (1) has no meaning and is refused (see alternating_time).
    """
    try:
        return _shift_terms(vth, tox, vgs, kelvin, seconds, duty, period, parameters)
    except OverflowError:
        raise NbtiError(f"equation (1) overflows with parameter set '{parameters.name}'"
                        f" (K {parameters.K:g}, E0 {parameters.field:g} V/nm) at t_ox {tox} nm,"
                        f" Vgs {vgs} V, |Vth| {vth} V") from None


def _shift_terms(vth, tox, vgs, kelvin, seconds, duty, period, parameters) -> dict[str, float]:
    duty = unit_fraction(duty, "duty cycle")
    for value, what in ((vth, "|Vth| (V)"), (tox, "t_ox (nm)"), (vgs, "Vgs (V)"),
                        (kelvin, "temperature (K)"), (seconds, "stress time (s)"), (period, "T_clk (s)")):
        if not math.isfinite(value):
            raise NbtiError(f"{what} must be a finite number, not {value}")
    for value, what in ((tox, "t_ox (nm)"), (kelvin, "temperature (K)"), (period, "T_clk (s)")):
        if not value > 0:
            raise NbtiError(f"{what} must be positive, not {value}")
    if not seconds >= 0:
        raise NbtiError(f"stress time must not be negative, not {seconds}")
    overdrive = vgs - vth
    if not overdrive > 0:
        raise NbtiError(f"overdrive Vgs - |Vth| = {vgs} - {vth} V is not positive")

    n = float(parameters.n)
    t_e = tox if parameters.t_e is None else parameters.t_e
    terms = {"vth": vth, "tox": tox, "vgs": vgs, "kelvin": kelvin, "seconds": seconds,
             "duty": duty, "period": period, "n": n, "t_e": t_e, "overdrive": overdrive}

    # Diffusion rate and oxide field
    C = math.exp(-parameters.activation / (BOLTZMANN * kelvin)) / parameters.T0
    field = overdrive / tox
    terms.update(C=C, E_ox=field)

    # Stress coefficient
    Kv = ((CHARGE * tox / EPSILON_OX) ** 3 * parameters.K ** 2 * (EPSILON_OX / tox) * overdrive
          * math.sqrt(C) * math.exp(2.0 * field / parameters.field))
    terms["Kv"] = Kv

    # Constant stress
    if duty == 1.0:
        terms.update(form="static", shift=(Kv * Kv * seconds) ** n)
        return below_overdrive(terms)

    # Recovery fraction
    alternating_time(seconds, period)
    recovered = 2.0 * parameters.xi1 * t_e + math.sqrt(parameters.xi2 * C * (1.0 - duty) * period)
    reach = 2.0 * tox + math.sqrt(C * seconds)
    fraction = recovered / reach
    if not fraction < 1.0:
        raise NbtiError(f"beta_t = {1.0 - fraction:.6g} is not positive at t = {seconds} s;"
                        " equation (1) is a long-term bound and needs a longer stress time")
    beta = 1.0 - fraction

    # 1 - beta^(1/2n), computed through log1p because beta lies within 1e-4 of 1.
    denominator = -math.expm1(math.log1p(-fraction) / (2.0 * n))
    bracket = math.sqrt(Kv * Kv * period * duty) / denominator
    terms.update(form="alternating", recovered=recovered, reach=reach, beta=beta,
                 denominator=denominator, bracket=bracket, shift=bracket ** (2.0 * n))
    return below_overdrive(terms)


def alternating_time(seconds: float, period: float) -> None:
    """Refuse a stress time shorter than one stress-recovery period.

    Equation (1) is the long-term envelope of many periods of stress and recovery. Below one period
    t enters only through beta_t, and the power 1/2n keeps 1 - beta_t^(1/2n) close to 1, so the
    shift stays at about (Kv^2 T_clk ω)^n, the stress of one period, whatever t is: on 01v8 under
    the default profile it is 10.331 mV at t = 0 and 10.337 mV at t = T_clk.
    """
    if seconds < period:
        raise NbtiError(f"stress time {seconds:.6g} s is shorter than one stress-recovery period T_clk of"
                        f" {period:.6g} s; equation (1) sums whole periods and gives the same shift for"
                        " any time below one")


def below_overdrive(terms: dict) -> dict:
    """Refuse a shift that would switch the stressed PMOS off; the closed form has no such bound."""
    shift, overdrive = terms["shift"], terms["overdrive"]
    if not math.isfinite(shift):
        raise NbtiError(f"shift is {shift}, not a number of volts ({terms['form']} form)")
    if shift >= overdrive:
        raise NbtiError(f"shift {shift:.7g} V reaches the overdrive Vgs - |Vth| = {terms['vgs']:.7g}"
                        f" - {terms['vth']:.7g} = {overdrive:.7g} V ({terms['form']} form)")
    return terms


def threshold_shift(vth: float, tox: float, vgs: float, kelvin: float, seconds: float, duty: float,
                    period: float, parameters: ParameterSet) -> float:
    """|ΔVth| in V; see shift_terms."""
    return shift_terms(vth, tox, vgs, kelvin, seconds, duty, period, parameters)["shift"]


# PMOS threshold through ngspice

@dataclasses.dataclass(frozen=True)
class Threshold:
    vth: float      # |Vth|, V
    tox: float      # toxe, nm
    key: str        # cache key of the ngspice run


def pmos_threshold(flavour: str | dict, process: str, temperature_C: float, vdd: float) -> Threshold:
    """|Vth| and toxe of the flavour's PMOS at Vgs = -Vdd, Vds = -0.05 V, from the pmos_op deck."""
    device = config.flavour(flavour) if isinstance(flavour, str) else flavour
    model = device["pmos"]
    header = spice.render("pmos_op.sp", models=spice.models_path(), process=process,
                          temperature=temperature_C, vdd=vdd, pmos=model,
                          width=device["pmos_w"], length=device["pmos_l"])

    # The kit wraps each model in a subcircuit whose device is M<model>.
    instance = f"m.xp.m{model}"
    block = "\n".join(["op", f"let vth_abs = abs(@{instance}[vth])", "print vth_abs",
                       f"showmod {instance} : toxe"])
    name = f"nbti_vth/{device['name']}/{process}/{temperature_C}C/{vdd}V"
    sweep = spice.Sweep(name, header, [spice.Point("op", block, ["vth_abs", "toxe"])])
    result = spice.simulate([sweep], workers=1)[name]

    if "op" in result.errors:
        raise spice.SpiceError(result.errors["op"])
    values = result.values.get("op")
    if values is None or "vth_abs" not in values or "toxe" not in values:
        raise spice.SpiceError(f"{name}: ngspice returned no |Vth| or toxe (got {values})")
    if not values["vth_abs"] > 0 or not values["toxe"] > 0:
        raise spice.SpiceError(f"{name}: implausible |Vth| {values['vth_abs']} V or toxe {values['toxe']} m")

    # Round off the binary noise of the metre-to-nm step; ngspice prints seven digits.
    tox = float(f"{values['toxe'] * 1e9:.12g}")
    return Threshold(vth=values["vth_abs"], tox=tox, key=result.keys["op"])


# Shift of one device

@dataclasses.dataclass(frozen=True)
class Shift:
    volts: float
    flavour: str
    pin: str | None
    seconds: float
    duty: float
    period: float
    kelvin: float
    vdd: float
    vth: float
    tox: float
    n: Fraction
    parameter_set: str
    key: str
    terms: dict
    remarks: tuple[str, ...] = ()

    def comment(self) -> str:
        """One line naming every input, for the aged netlist, and any model extrapolation."""
        return (f"dvth {self.volts:.6g} V ({self.parameter_set}, n {self.n}, {self.terms['form']}):"
                f" t {self.seconds:.6g} s, duty {self.duty:.6g}, T_clk {self.period:.6g} s,"
                f" T {self.kelvin:.6g} K, Vdd {self.vdd:.6g} V, |Vth| {self.vth:.7g} V,"
                f" t_ox {self.tox:.6g} nm, run {self.key[:8]}"
                + "".join(f"; {remark}" for remark in self.remarks))


# A shift below a microvolt moves a delay by about one part in a million, under the bench's
# resolution of two units in the seventh digit, so such a profile ages nothing a table can show.
NEGLIGIBLE_SHIFT = 1e-6


def shift_remarks(volts: float, profile: Profile) -> list[str]:
    """A remark when a profile gives a shift too small for any table to resolve, else none."""
    if volts >= NEGLIGIBLE_SHIFT:
        return []
    return [f"shift {volts:.3g} V lies below {NEGLIGIBLE_SHIFT:g} V: profile '{profile.name}' (T_clk"
            f" {profile.period:g} s, {profile.years:g} years) ages nothing that a table resolves"]


def overdrive_remarks(terms: dict) -> list[str]:
    """A remark when a shift passes half the overdrive, where the aged PMOS barely conducts, else none."""
    if terms["shift"] <= terms["overdrive"] / 2:
        return []
    return [f"shift {terms['shift']:.6g} V passes half the overdrive of {terms['overdrive']:.6g} V"
            f" (Vdd {terms['vgs']:.6g} V minus |V_th| {terms['vth']:.7g} V)"]


def device_shift(flavour_name: str, process: str, profile: Profile | str,
                 parameter_set: ParameterSet | str, pin: str | None = None) -> Shift:
    """The shift of the flavour's PMOS driven by `pin`, under a profile, with its inputs."""
    profile = load_profile(profile) if isinstance(profile, str) else profile
    parameters = load_parameter_set(parameter_set) if isinstance(parameter_set, str) else parameter_set
    device = config.flavour(flavour_name)
    vdd = device["vdd"] if profile.vdd is None else profile.vdd

    # A profile made in code skips the file's checks, and ngspice would fail below absolute zero
    # without naming it.
    config.temperature(profile.temperature, f"profile '{profile.name}'")

    threshold = pmos_threshold(device, process, profile.temperature, vdd)
    stress = duty(profile, pin)
    try:
        terms = shift_terms(threshold.vth, threshold.tox, vdd, profile.kelvin, profile.seconds, stress,
                            profile.period, parameters)
    except NbtiError as error:
        gate = f"gate pin {pin}" if pin else "gate pin not named"
        raise NbtiError(f"{flavour_name} PMOS {device['pmos']}, {gate}, profile '{profile.name}',"
                        f" parameter set '{parameters.name}': {error}") from None
    return Shift(volts=terms["shift"], flavour=flavour_name, pin=pin, seconds=profile.seconds,
                 duty=stress, period=profile.period, kelvin=profile.kelvin, vdd=vdd,
                 vth=threshold.vth, tox=threshold.tox, n=parameters.n,
                 parameter_set=parameters.name, key=threshold.key, terms=terms,
                 remarks=tuple(remarks(profile, device) + shift_remarks(terms["shift"], profile)
                               + overdrive_remarks(terms)))

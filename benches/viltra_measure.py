# ==============================================================================
# viltra_measure.py  Figures from conversion and launch runs
# ==============================================================================
"""Equivalent codes, codes, resolution, power and validity of a set of codes."""

import math
import re

FULL_SCALE = 255
SPAN_C = 100.0


class MeasureError(ValueError):
    """A run left no figure that can be trusted."""


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\b", re.M)


def values(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for name, number in _VALUE.findall(text):
        found[name.lower()] = float(number)
    return found


def need(found, *names):
    """The named values, each a finite number, or MeasureError."""
    picked = []
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"no value for {name}")
        value = found[name.lower()]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        picked.append(value)
    return picked


_COST = {"cpu_s": "Total analysis time (seconds)", "steps": "Accepted timepoints",
         "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def run_cost(text):
    """CPU seconds of the analysis, accepted and rejected time steps and Newton
    iterations of one ngspice run, from the lines that `rusage all` prints."""
    cost = {}
    for key, label in _COST.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise MeasureError(f"the log has no line '{label} = N'")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasureError(f"'{label} = {found[-1]}' is no number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"'{label} = {found[-1]}' is no count or time")
        cost[key] = value
    return cost


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def code_from_levels(levels, vdd):
    """An 8-bit code from the voltages of CODE7 .. CODE0, most significant first."""
    if len(levels) != 8:
        raise MeasureError(f"a code has 8 bits, not {len(levels)}")
    code = 0
    for level in levels:
        if not math.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"a CODE bit sits at {level:.3g} V, neither low nor high")
        code = code * 2 + (level >= 0.8 * vdd)
    return code


def equivalent_code(selected, tau_ns, launch_to_check_ns, period_ns):
    """Fractional code X at which the delay through tap X equals one period.

    The edge launched at one clock edge reaches the comparator through tap
    `selected` after launch_to_check_ns; each tap further adds tau_ns.
    """
    if tau_ns <= 0 or period_ns <= 0:
        raise MeasureError("the cell delay and the period must be positive")
    return selected + (period_ns - launch_to_check_ns) / tau_ns


def cell_delay(tap_times_ns):
    """Mean cell delay from the fall times of taps {index: time}, by a least-squares line."""
    if len(tap_times_ns) < 2:
        raise MeasureError("the cell delay needs two taps or more")
    taps = sorted(tap_times_ns)
    mean_tap = sum(taps) / len(taps)
    mean_time = sum(tap_times_ns[tap] for tap in taps) / len(taps)
    spread = sum((tap - mean_tap) ** 2 for tap in taps)
    slope = sum((tap - mean_tap) * (tap_times_ns[tap] - mean_time) for tap in taps) / spread
    if slope <= 0:
        raise MeasureError("later taps fell earlier: the edge did not travel down the line")
    return slope


def is_valid(code_cold, code_room, code_hot):
    """Monotonic codes at 0, 27 and 100 C, neither end saturated."""
    codes = (code_cold, code_room, code_hot)
    return all(0 < code < FULL_SCALE for code in codes) and code_cold < code_room < code_hot


def resolution(code_cold, code_hot):
    """Degrees per LSB over the 0 to 100 C span."""
    if code_hot <= code_cold:
        raise MeasureError(f"the code at 100 C ({code_hot}) is not above the code at 0 C ({code_cold})")
    return SPAN_C / (code_hot - code_cold)


def first_code_error(first_code, settled_code):
    return abs(first_code - settled_code)


def power_uw(mean_supply_current_a, vdd):
    """Mean power drawn from VDD, from the mean current that the supply source delivers."""
    if not math.isfinite(mean_supply_current_a):
        raise MeasureError("no supply current")
    return abs(mean_supply_current_a) * vdd * 1e6


def nearest_tap(equivalent_codes, target):
    """The trim tap whose equivalent code is nearest the target; the lower tap on a tie."""
    if not equivalent_codes:
        raise MeasureError("no trim tap was measured")
    return min(sorted(equivalent_codes), key=lambda tap: abs(equivalent_codes[tap] - target))


def predict_taps(launches, taps, period_ns, step, reference):
    """Equivalent codes of trim taps from launches on two of them.

    launches {tap: (equivalent code, τ in ns)}. Each tap up the string adds a
    step of resistance, so tap t carries step**(reference - t) times the
    reference tap's current I. The cell delay τ and the delay D of the
    coarse line and fixed path, D = period - code·τ, are each a part that scales
    with 1/I and a part b that does not, fitted through the two launches.
    """
    if len(launches) != 2:
        raise MeasureError(f"the prediction needs launches on two taps, not {len(launches)}")
    (first, (code_a, tau_a)), (second, (code_b, tau_b)) = sorted(launches.items())
    if first == second or step <= 0 or min(tau_a, tau_b) <= 0:
        raise MeasureError("the prediction needs two distinct taps and positive delays")
    inverse_a, inverse_b = step ** (first - reference), step ** (second - reference)

    def line(value_a, value_b):
        slope = (value_a - value_b) / (inverse_a - inverse_b)
        return slope, value_a - slope * inverse_a

    tau_slope, tau_fixed = line(tau_a, tau_b)
    delay_slope, delay_fixed = line(period_ns - code_a * tau_a, period_ns - code_b * tau_b)
    predicted = {}
    for tap in taps:
        inverse = step ** (tap - reference)
        tau = tau_slope * inverse + tau_fixed
        if tau <= 0:
            raise MeasureError(f"the fit gives tap {tap} a cell delay of {tau:.3g} ns")
        predicted[tap] = (period_ns - (delay_slope * inverse + delay_fixed)) / tau
    return predicted


def supply_sensitivity(codes_by_vdd, gain_lsb_per_c):
    """The steepest change of the code per mV between neighbouring supplies, in degrees per mV."""
    if len(codes_by_vdd) < 2:
        raise MeasureError("supply sensitivity needs codes at two supplies or more")
    if gain_lsb_per_c <= 0:
        raise MeasureError("the code gain must be positive")
    supplies = sorted(codes_by_vdd)
    slopes = [abs(codes_by_vdd[high] - codes_by_vdd[low]) / ((high - low) * 1e3)
              for low, high in zip(supplies, supplies[1:])]
    return max(slopes) / gain_lsb_per_c


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def averaged_noise_rms(frequencies, densities, window_s):
    """RMS of a noise averaged over a window, from its spectral density per root hertz.

    Averaging over T weights the power spectrum by sinc^2(pi f T); the band is
    the one given, integrated by trapezoids on the points given.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("the noise spectrum needs two points or more, each with a density")
    if window_s <= 0:
        raise MeasureError("the averaging window must be positive")
    points = sorted(zip(frequencies, densities))
    if points[0][0] <= 0 or any(not math.isfinite(density) or density < 0 for _, density in points):
        raise MeasureError("the noise spectrum has a frequency at or below 0, or a density that is no number")

    def weighted(frequency, density):
        argument = math.pi * frequency * window_s
        return density ** 2 * (math.sin(argument) / argument) ** 2

    total = 0.0
    for (f_low, d_low), (f_high, d_high) in zip(points, points[1:]):
        total += 0.5 * (weighted(f_low, d_low) + weighted(f_high, d_high)) * (f_high - f_low)
    return math.sqrt(total)


def noise_in_degrees(relative_rms, full_count, gain_lsb_per_c):
    """A relative error of the cell current moves the code by full_count times itself."""
    if gain_lsb_per_c <= 0 or full_count <= 0:
        raise MeasureError("the count and the code gain must be positive")
    return relative_rms * full_count / gain_lsb_per_c


# ------------------------------------------------------------------------------
# Nominal curve
# ------------------------------------------------------------------------------

# rhigh, R(T) = R(27 C) * (1 + TC1 dT + TC2 dT^2), from the kit's model card
RHIGH_TC1 = -2300e-6
RHIGH_TC2 = 2.1e-6
ROOM_C = 27.0


def nominal_code(temp_c, count_room, m_prime):
    """X(T) = N27 R(27 C) / R(T) - M', the first-order curve of the code."""
    delta = temp_c - ROOM_C
    return count_room / (1 + RHIGH_TC1 * delta + RHIGH_TC2 * delta ** 2) - m_prime


def first_order_gain(count_room):
    """LSB per degree at 27 C on the first-order curve, -N27 TC1."""
    if count_room <= 0:
        raise MeasureError("the count at 27 C must be positive")
    return -count_room * RHIGH_TC1


def temperature_from_code(code, count_room, m_prime):
    """Inverse of nominal_code, on the branch that holds from -50 to 200 C."""
    if count_room <= 0:
        raise MeasureError("the count at 27 C must be positive")
    ratio = count_room / (code + m_prime)
    if ratio <= 0:
        raise MeasureError(f"code {code} lies below the curve's range")
    # TC2 dT^2 + TC1 dT + (1 - ratio) = 0, the root nearer 27 C
    a, b, c = RHIGH_TC2, RHIGH_TC1, 1 - ratio
    root = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return ROOM_C + root


# ------------------------------------------------------------------------------
# Simulation cost
# ------------------------------------------------------------------------------

SEGMENT_CELLS = 16
SAR_BITS = 8

_INVENTORY = re.compile(r"^Circuit Inventory\s*$", re.M)
_PSP_LINE = re.compile(r"^\s*PSP103VA\b")
_PSP_COUNT = re.compile(r"^\s*PSP103VA:\s*(\d+)\s*$")


def psp_instances(text):
    """PSP103 instances of the circuit, from the last block that `inventory` prints."""
    headers = list(_INVENTORY.finditer(text))
    if not headers:
        raise MeasureError("the log has no 'Circuit Inventory' block")
    block = []
    for line in text[headers[-1].end():].splitlines():
        if line.strip():
            block.append(line)
        elif block:
            break
    lines = [line for line in block if _PSP_LINE.match(line)]
    if not lines:
        raise MeasureError("the circuit inventory has no line 'PSP103VA: N'")
    found = _PSP_COUNT.match(lines[-1])
    if not found or int(found.group(1)) == 0:
        raise MeasureError(f"'{lines[-1].strip()}' is no count of PSP instances")
    return int(found.group(1))


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL_SCALE:
        raise MeasureError(f"{code!r} is no 8-bit code")


def sar_trials(code):
    """Trial codes of the eight steps of a conversion that ends on code.

    Each step tries the decided bits with the next bit set, from 128 down, and
    the final code decides every bit.
    """
    _check_code(code)
    trials, decided = [], 0
    for bit in range(SAR_BITS - 1, -1, -1):
        trial = decided | (1 << bit)
        trials.append(trial)
        if code & (1 << bit):
            decided = trial
    return trials


def cells_crossed(selected):
    """Fine cells that one launch crosses with tap `selected`.

    The segments up to the tap's own are enabled, and the last cell of each
    segment passes the edge on only while the next one is enabled, so the edge
    stops at the end of the selected tap's segment.
    """
    _check_code(selected)
    return SEGMENT_CELLS * ((selected >> 4) + 1)


def conversion_cells_crossed(code):
    return sum(cells_crossed(trial) for trial in sar_trials(code))


def evaluations_per_cell(iterations, instances, cells):
    """Device evaluations for each fine cell crossed: Newton iterations times PSP instances over cells."""
    for name, value in (("iterations", iterations), ("instances", instances), ("cells crossed", cells)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} must be a positive count, not {value}")
    return iterations * instances / cells


# ------------------------------------------------------------------------------
# Measured code gain
# ------------------------------------------------------------------------------

GAIN_TEMPS_C = (0, 100)


def code_gain(codes_by_temp):
    """LSB per degree from equivalent codes {temperature in C: code} at 0 and 100 C."""
    cold_c, hot_c = GAIN_TEMPS_C
    picked = []
    for temp in GAIN_TEMPS_C:
        code = codes_by_temp.get(temp)
        if code is None or not math.isfinite(code):
            raise MeasureError(f"no equivalent code at {temp} C")
        picked.append(code)
    gain = (picked[1] - picked[0]) / (hot_c - cold_c)
    if not gain > 0:
        raise MeasureError(f"the code at {hot_c} C ({picked[1]:.3f}) is not above the code at {cold_c} C "
                           f"({picked[0]:.3f})")
    return gain

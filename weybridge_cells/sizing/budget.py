# ------------------------------------------------------------------------------
# budget.py         Set-point error budget from a VSET curve
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

CALIBRATION_TEMPERATURE = 27.0
LIMIT_PCT               = 1.5
TRIM_PCT                = 0.41
OFFSET_PCT              = 0.15
SUPPLY_PCT              = 0.10
STRING_PCT              = 0.10


@dataclass(frozen=True)
class Budget:
    drift_pct: float
    peak_to_peak_pct: float
    worst_temperature: float
    trim_pct: float
    offset_pct: float
    supply_pct: float
    string_pct: float
    total_pct: float
    limit_pct: float

    @property
    def passed(self):
        return self.total_pct <= self.limit_pct


def _curve(temperatures, values):
    try:
        temperatures = np.asarray(temperatures, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"VSET curve is not numeric: {error}") from None
    if temperatures.ndim != 1 or values.ndim != 1:
        raise ValueError("VSET curve must be one-dimensional")
    if temperatures.size != values.size:
        raise ValueError(f"{temperatures.size} temperatures against {values.size} values")
    if temperatures.size < 2:
        raise ValueError("VSET curve needs at least two points")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(values))):
        raise ValueError("VSET curve holds NaN or infinite entries")
    if np.any(values <= 0.0):
        raise ValueError("VSET curve holds non-positive values")
    if np.unique(temperatures).size != temperatures.size:
        raise ValueError("VSET curve repeats a temperature")
    return temperatures, values


def drift(temperatures, values):
    """Largest departure from the 27 C value, its temperature, and peak to peak (%)."""
    temperatures, values = _curve(temperatures, values)
    at_calibration = np.flatnonzero(np.isclose(temperatures, CALIBRATION_TEMPERATURE,
                                               rtol=0.0, atol=1e-6))
    if at_calibration.size != 1:
        raise ValueError(f"VSET curve has no point at {CALIBRATION_TEMPERATURE:g} C")
    reference = values[at_calibration[0]]
    departure = np.abs(values - reference) / reference * 100.0
    worst = int(np.argmax(departure))
    peak_to_peak = (values.max() - values.min()) / values.mean() * 100.0
    return float(departure[worst]), float(temperatures[worst]), float(peak_to_peak)


def evaluate(temperatures, values, trim_pct=TRIM_PCT, offset_pct=OFFSET_PCT,
             supply_pct=SUPPLY_PCT, string_pct=STRING_PCT, limit_pct=LIMIT_PCT):
    terms = (trim_pct, offset_pct, supply_pct, string_pct, limit_pct)
    if not all(np.isfinite(term) and term >= 0.0 for term in terms):
        raise ValueError("budget terms must be finite and non-negative")
    departure, worst_temperature, peak_to_peak = drift(temperatures, values)

    # linear sum
    total = departure + trim_pct + offset_pct + supply_pct + string_pct
    return Budget(drift_pct=departure, peak_to_peak_pct=peak_to_peak,
                  worst_temperature=worst_temperature, trim_pct=trim_pct,
                  offset_pct=offset_pct, supply_pct=supply_pct, string_pct=string_pct,
                  total_pct=total, limit_pct=limit_pct)

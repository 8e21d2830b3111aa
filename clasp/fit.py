import numpy as np
from scipy.optimize import least_squares

from clasp import measure
from clasp.measure import MeasureError

MINIMUM_POINTS = 20


def _sweep(frequency, response, name):
    """Checked copies of a complex sweep: finite, enough points, frequencies positive and rising."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError(f"{name}: {frequency.shape} frequencies against {response.shape} values")
    if frequency.size < MINIMUM_POINTS:
        raise MeasureError(f"{name}: {frequency.size} points, under {MINIMUM_POINTS}")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise MeasureError(f"{name}: NaN or infinite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and rising")
    if np.any(response == 0):
        raise MeasureError(f"{name}: zero response at some frequency")
    return frequency, response


def two_pole(frequency, a0, fp1, fp2):
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 / ((1 + s / fp1) * (1 + s / fp2))


def loop_poles(frequency, loop, width=0.2):
    """DC gain and the two poles (Hz) of a loop gain T(f), weighted around its crossover.

    The residual is the complex logarithm, so magnitude in nepers and phase in radians count alike.
    The weight is a Gaussian of `width` decades about the unity-gain frequency, and the first point
    anchors the DC gain.
    """
    frequency, loop = _sweep(frequency, loop, "loop gain")
    ugb = measure.unity_gain_frequency(frequency, loop)
    margin = measure.phase_margin(frequency, loop)
    if ugb > frequency[-1] / 3:
        raise MeasureError(f"the sweep ends at {frequency[-1]:g} Hz, too close to the crossover at {ugb:g} Hz")
    if not 0 < margin < 90:
        raise MeasureError(f"phase margin {margin:.1f} deg has no two-pole fit")

    logged = np.log(np.abs(loop)) + 1j * np.unwrap(np.angle(loop))
    weight = np.exp(-0.5 * (np.log10(frequency / ugb) / width) ** 2)
    weight[0] = 1.0

    def residual(x):
        difference = np.log(two_pole(frequency, *np.exp(x))) - logged
        # the model's phase is continuous from 0, so its principal value needs no unwrap below 180 deg
        return np.concatenate([weight * difference.real, weight * difference.imag])

    a0 = abs(loop[0])
    start = np.log([a0, ugb / a0, ugb * np.tan(np.radians(margin))])
    result = least_squares(residual, start, method="lm")
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the loop fit did not converge: {result.message}")
    a0, fp1, fp2 = np.exp(result.x)
    fp1, fp2 = sorted((fp1, fp2))
    return float(a0), float(fp1), float(fp2)


def supply_response(frequency, loop, psrr_dc_db, psrr_rise, psrr_level, feed_gain, feed_peak):
    """Closed-loop transfer from vdd to the line of the model: (H T + D) / (1 + T).

    H is the input-referred coupling, flat at DC, rising from psrr_rise and level again from psrr_level.
    D is a band-pass feed onto the output that the loop does not see, peaking near feed_peak.
    """
    s = 1j * np.asarray(frequency, dtype=float)
    coupling = 10 ** (-psrr_dc_db / 20) * (1 + s / psrr_rise) / (1 + s / psrr_level)
    feed = feed_gain * (s / feed_peak) / (1 + s / feed_peak) ** 2
    return (coupling * loop + feed) / (1 + loop)


def rejection(frequency, response, a0, fp1, fp2, rise_db=3.0):
    """Rejection parameters of supply_response from the transfer from vdd to the line, through the fitted loop.

    The residual is the complex logarithm over the whole sweep.
    """
    frequency, response = _sweep(frequency, response, "rejection")
    magnitude = np.abs(response)
    if 20 * np.log10(magnitude.max() / magnitude[0]) < rise_db:
        raise MeasureError(f"rejection: no rise of {rise_db:g} dB up to {frequency[-1]:g} Hz")
    if abs(np.angle(response[0], deg=True)) > 45:
        raise MeasureError(f"rejection: phase {np.angle(response[0], deg=True):.1f} deg at the first frequency, not near 0")

    loop = two_pole(frequency, a0, fp1, fp2)
    logged = np.log(magnitude) + 1j * np.unwrap(np.angle(response))

    def residual(x):
        model = supply_response(frequency, loop, -20 * x[0] / np.log(10), *np.exp(x[1:]))
        difference = np.log(np.abs(model)) + 1j * np.unwrap(np.angle(model)) - logged
        return np.concatenate([difference.real, difference.imag])

    rising = frequency[np.flatnonzero(magnitude > magnitude[0] * 10 ** (rise_db / 20))[0]]
    ugb = a0 * fp1
    start = [np.log(magnitude[0]), np.log(rising), np.log(100 * rising), np.log(0.3), np.log(ugb / 3)]
    result = least_squares(residual, start, method="lm")
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the rejection fit did not converge: {result.message}")
    psrr_dc_db = float(-20 * result.x[0] / np.log(10))
    psrr_rise, psrr_level, feed_gain, feed_peak = (float(value) for value in np.exp(result.x[1:]))
    if not frequency[0] < psrr_rise < psrr_level < frequency[-1]:
        raise MeasureError(f"rejection: rise at {psrr_rise:g} Hz and level at {psrr_level:g} Hz do not lie"
                           " in that order inside the sweep")
    return {"psrr_dc_db": psrr_dc_db, "psrr_rise": psrr_rise, "psrr_level": psrr_level,
            "feed_gain": feed_gain, "feed_peak": feed_peak}


def trim_table(errors, a0, threshold):
    """Offset at code -1/2 and the dac weights, from closed-loop line errors (V) at codes -32, -1, 0 and 31.

    The model's correction is trim_lsb * (low - 15.5) - trim_msb * (c5 - 0.5), where low is the code's
    lower five bits, so that codes -1 and 0 straddle zero as they do in the table.
    """
    codes = [-32, -1, 0, 31]
    missing = [code for code in codes if code not in errors or not np.isfinite(errors[code])]
    if missing:
        raise MeasureError(f"trim table: no line error at codes {missing}")
    if not a0 > 1:
        raise MeasureError(f"trim table: loop gain {a0:g} is no amplifier")

    untrimmed = 0.5 * (errors[-1] + errors[0])
    scale = (1 + a0) / a0
    correction = np.array([(untrimmed - errors[code]) * scale for code in codes])
    low = np.array([code & 0x1F for code in codes], dtype=float)
    sign = np.array([1.0 if code < 0 else 0.0 for code in codes])
    weights, *_ = np.linalg.lstsq(np.column_stack([low - 15.5, -(sign - 0.5)]), correction, rcond=None)
    lsb, msb = weights
    if lsb <= 0 or msb <= 0:
        raise MeasureError(f"trim table: step {lsb * 1e3:.3f} mV and sign weight {msb * 1e3:.3f} mV, not both positive")

    # the closed loop leaves thr / (1 + a0) on the line, which is no offset of the amplifier
    return {
        "vos": float(untrimmed * scale + threshold / a0),
        "trim_lsb": float(lsb),
        "trim_msb": float(msb),
        "trim_half": float(lsb / 2),
    }


def output_levels(high, low, vdd):
    """Drops of the line from vdd and above vss at the two rails of trim mode."""
    if not (np.isfinite(high) and np.isfinite(low)):
        raise MeasureError("output levels: not a number")
    if not vdd / 2 < high <= vdd or not 0 <= low < vdd / 2:
        raise MeasureError(f"output levels: line at {high:.4f} V and {low:.4f} V, not at the rails of {vdd:g} V")
    return {"drop_high": float(vdd - high), "drop_low": float(low)}


def current_limits(source, sink):
    """Largest source and sink currents (A), each given as a positive number."""
    if not (np.isfinite(source) and np.isfinite(sink)):
        raise MeasureError("current limits: not a number")
    if source <= 0 or sink <= 0:
        raise MeasureError(f"current limits: source {source:g} A and sink {sink:g} A, not both positive")
    return {"isource": float(source), "isink": float(sink)}


def pmos_share(threshold, midpoint, width):
    """The pmos pair's share of the input gm at thr, 1 / (1 + exp((thr - midpoint) / width))."""
    return 0.5 * (1 - np.tanh((np.asarray(threshold, dtype=float) - midpoint) / (2 * width)))


def handover_share(threshold, gm_pmos, gm_nmos, points=9):
    """Midpoint and width (V) of pmos_share, fitted to gm_pmos / (gm_pmos + gm_nmos) over a sweep of thr."""
    threshold, gm_pmos, gm_nmos = (np.asarray(values, dtype=float) for values in (threshold, gm_pmos, gm_nmos))
    if threshold.ndim != 1 or not threshold.shape == gm_pmos.shape == gm_nmos.shape:
        raise MeasureError(f"hand-over: {threshold.shape} thresholds against {gm_pmos.shape} and {gm_nmos.shape} values")
    if threshold.size < points:
        raise MeasureError(f"hand-over: {threshold.size} points, under {points}")
    if not all(np.all(np.isfinite(values)) for values in (threshold, gm_pmos, gm_nmos)):
        raise MeasureError("hand-over: NaN or infinite value")
    if np.any(np.diff(threshold) <= 0):
        raise MeasureError("hand-over: thresholds must rise")
    if np.any(gm_pmos < 0) or np.any(gm_nmos < 0) or np.any(gm_pmos + gm_nmos <= 0):
        raise MeasureError("hand-over: a negative gm, or none at some threshold")

    share = gm_pmos / (gm_pmos + gm_nmos)
    if not (share[0] > 0.9 and share[-1] < 0.1):
        raise MeasureError(f"hand-over: the pmos share goes from {share[0]:.3f} to {share[-1]:.3f},"
                           " not from above 0.9 to below 0.1")

    # start from the crossings of 0.9, 0.5 and 0.1 on the falling envelope
    falling = np.minimum.accumulate(share)[::-1]
    ordered = threshold[::-1]
    crossing = {level: float(np.interp(level, falling, ordered)) for level in (0.1, 0.5, 0.9)}
    start = [crossing[0.5], np.log(max(crossing[0.1] - crossing[0.9], 1e-3) / (2 * np.log(9)))]
    result = least_squares(lambda x: pmos_share(threshold, x[0], np.exp(x[1])) - share, start, method="lm")
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the hand-over fit did not converge: {result.message}")
    midpoint, width = float(result.x[0]), float(np.exp(result.x[1]))
    if not threshold[0] < midpoint < threshold[-1]:
        raise MeasureError(f"hand-over: midpoint {midpoint:.3f} V outside the sweep")
    return {"handover_mid": midpoint, "handover_width": width}


def gm_ratio(gm_low, gm_high, share_low, share_high):
    """gm of the nmos pair alone against the pmos pair alone, from the summed gm and the pmos share at two thresholds.

    The model's loop gain is a0 (s + gm_ratio (1 - s)) with s the pmos share, so the ratio is the one that
    gives the summed gm's change from the low threshold to the high one.
    """
    values = (gm_low, gm_high, share_low, share_high)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("gm ratio: not a number")
    if gm_low <= 0 or gm_high <= 0:
        raise MeasureError(f"gm ratio: summed gm {gm_low:g} and {gm_high:g} S, not both positive")
    if not 0 <= share_high < 0.5 < share_low <= 1:
        raise MeasureError(f"gm ratio: pmos share {share_low:.3f} and {share_high:.3f} do not span the hand-over")
    change = gm_high / gm_low
    ratio = (change * share_low - share_high) / ((1 - share_high) - change * (1 - share_low))
    if not 0 < ratio < np.inf:
        raise MeasureError(f"gm ratio: {ratio:g} from a change of {change:g}")
    return float(ratio)


def two_trim_tables(pmos_errors, nmos_errors, thresholds, gains, shares):
    """Both offsets and both dacs' weights from a table of each pair's code, each at a threshold where that pair leads.

    The pmos table holds the nmos code at 0 and the nmos table the pmos code at 0. thresholds, gains and
    shares give, for the pmos table and then the nmos table, thr (V), the model's loop gain there and the
    pmos pair's share of gm. Each table alone gives its pair's weights scaled by that pair's share, and an
    offset that holds the other pair's offset and code-0 correction by the other share, so the weights are
    scaled back and the two offsets solved together.
    """
    (share_low, share_high), (gain_low, gain_high) = shares, gains
    if not (np.isfinite(share_low) and np.isfinite(share_high)):
        raise MeasureError("trim tables: not a number for a share")
    if not (share_low > 0.5 and share_high < 0.5):
        raise MeasureError(f"trim tables: pmos share {share_low:.3f} at the pmos table and {share_high:.3f} at the"
                           " nmos table, so a table's own pair does not lead")
    pmos = trim_table(pmos_errors, gain_low, thresholds[0])
    nmos = trim_table(nmos_errors, gain_high, thresholds[1])

    lsb, msb = pmos["trim_lsb"] / share_low, pmos["trim_msb"] / share_low
    lsb_n, msb_n = nmos["trim_lsb"] / (1 - share_high), nmos["trim_msb"] / (1 - share_high)
    # the correction at code 0, the other pair's code during each table
    zero, zero_n = -15.5 * lsb + 0.5 * msb, -15.5 * lsb_n + 0.5 * msb_n
    vos, vos_n = np.linalg.solve([[share_low, 1 - share_low], [share_high, 1 - share_high]],
                                 [pmos["vos"] + (1 - share_low) * zero_n, nmos["vos"] + share_high * zero])
    return {
        "vos": float(vos), "trim_lsb": float(lsb), "trim_msb": float(msb), "trim_half": float(lsb / 2),
        "vos_n": float(vos_n), "trim_lsb_n": float(lsb_n), "trim_msb_n": float(msb_n), "trim_half_n": float(lsb_n / 2),
    }

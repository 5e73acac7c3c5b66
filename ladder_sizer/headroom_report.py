"""The headroom study's report and summary, written through templates/headroom.rst.j2."""

import math
from dataclasses import dataclass
from pathlib import Path

from .benches.divider import (FEED, FIRST_EDGE_S, IREF_A, MAX_STEP_S, MIDDLE_V, MIRROR_REFERENCE_V, READ_CAP_F,
                              READER, RISE_S, SEGMENT_S, SETTLED_BY, SWEEP_STEP_V, SWEEP_V, Polarity, edges,
                              stop_time)
from .figures import GRID_TOLERANCE_V
from .headroom import BAND_LSB, CORNERS, SATURATION_UT, SETTLE_CORNERS, WINDOW_V, HeadroomError
from .render import render, write_atomic
from .sizing import CHANGE_STEP_V
from .tables import thermal_voltage


def lsb(value, digits=3):
    return f"{value:+.{digits}f}"


def settle_us(value):
    """A settle time in us, or the bound it lies beyond when the step had not settled."""
    if math.isinf(value):
        return f"> {SETTLED_BY * SEGMENT_S * 1e6:g}"
    return f"{value * 1e6:.3f}"


@dataclass(frozen=True)
class Miss:
    """One figure of a corner past its budget; kind picks its sentence in headroom_misses.j2."""
    kind: str
    where: str
    figures: dict


def miss_records(result):
    budgets = result.budgets
    side = {figures.corner.name: Polarity(result.polarity, figures.corner.vdd) for figures in result.sweeps}
    out = []
    for figures in result.sweeps:
        where = f"{figures.corner.name} with DUMP at {figures.dump_v:g} V"
        code, spread = figures.change
        if spread > budgets.change_lsb:
            out.append(Miss("change", where, {"code": code, "spread": spread, "budget": budgets.change_lsb}))
        for key, budget in (("dnl", budgets.dnl_lsb), ("inl", budgets.inl_lsb)):
            over = sum(abs(getattr(entry, key)[1]) > budget for entry in figures.linearity)
            if over:
                out_v, code, value = figures.worst(key)
                out.append(Miss("linearity", where, {"label": key.upper(), "value": value, "code": code,
                                                     "out_v": out_v, "budget": budget, "over": over,
                                                     "points": len(figures.linearity)}))
        error = result.error_pct(figures)
        if error is not None and abs(error) > budgets.prediction_pct:
            out.append(Miss("prediction", where, {
                "volts": side[figures.corner.name].from_rail(figures.compliance_v), "error": error,
                "band": budgets.prediction_pct}))
        limit = SATURATION_UT * thermal_voltage(figures.corner.temp)
        if figures.input_margin_v < limit:
            out.append(Miss("input", where, {"margin": figures.input_margin_v, "limit": limit,
                                             "saturation": SATURATION_UT}))
    for settle in result.settles:
        for label, value in (("up", settle.rise_s), ("down", settle.fall_s)):
            if math.isinf(value) or value > budgets.settle_s:
                out.append(Miss("settle", settle.where, {"step": label, "seconds": value,
                                                         "budget": budgets.settle_s,
                                                         "trusted": SETTLED_BY * SEGMENT_S}))
    return out


def misses(result):
    """Plain sentences, one for each figure of a corner that misses its budget."""
    records = miss_records(result)
    lines = [line for line in render("headroom_misses.j2", misses=records, lsb=lsb, inf=math.inf).splitlines()
             if line]
    if len(lines) != len(records):
        raise HeadroomError(f"{len(records)} misses gave {len(lines)} sentences; a kind has no sentence")
    return lines


def size(device):
    return f"{device.fingers} x {device.finger_um:g} / {device.l_um:g} um"


def coded(pair, signed=True):
    """A (code, value) pair as the value in LSB with its code in parentheses."""
    code, value = pair
    shown = lsb(value) if signed else f"{value:.3f}"
    return f"{shown} ({code})"


def input_rows(result):
    """The input node and the feeding mirror, a row for each corner."""
    rows = []
    for check in result.mirrors:
        sweeps = [figures for figures in result.sweeps if figures.corner.name == check.corner.name]
        least = min(figures.input_current[0] for figures in sweeps)
        most = max(figures.input_current[1] for figures in sweeps)
        rows.append((check.corner.name, f"{check.input_v * 1000:.1f}", f"{check.input_ut:.2f}",
                     f"{check.share:.4f}", f"{check.weak_share:.4f}", f"{least * 1e6:.3f}", f"{most * 1e6:.3f}",
                     f"{min(figures.gain for figures in sweeps):.5f}"))
    return rows


def input_node_rows(result):
    """Predicted S5 at every corner of the sizing file, beside the simulated input node where it was run."""
    checks = {check.corner.name: check for check in result.mirrors}
    names = list(result.predicted) + [name for name in checks if name not in result.predicted]
    rows = []
    for name in names:
        predicted = result.predicted.get(name)
        row = [name, "none" if predicted is None else f"{predicted.input_v * 1000:.1f}"]
        check = checks.get(name)
        if check is None:
            row += ["not run"] * 4
        else:
            middle = result.middle(check.corner)
            row += ["none" if middle is None else f"{middle.input_full_v * 1000:.1f}",
                    f"{check.input_v * 1000:.1f}", f"{check.input_ut:.2f}", f"{100 * (1 - check.share):.1f}"]
        rows.append(tuple(row))
    return rows


def input_node_span(result):
    """Ranges over the simulated corners for the input node's prose: voltages in mV and U_T, the feeding
    mirror's shortfall in % against its current at MIRROR_REFERENCE_V and against a weak-inversion device,
    I_IN in uA, and the largest distance in mV between the simulated input node at full scale and S5."""
    if not result.mirrors or not result.sweeps:
        raise HeadroomError("no corner's input node was simulated")

    def span(values, scale=1.0):
        values = [scale * value for value in values]
        return min(values), max(values)

    checks = result.mirrors
    offsets = []
    for check in checks:
        predicted, middle = result.predicted.get(check.corner.name), result.middle(check.corner)
        if predicted is not None and middle is not None:
            offsets.append(1000 * abs(middle.input_full_v - predicted.input_v))
    return {"mv": span((check.input_v for check in checks), 1000),
            "offset_mv": max(offsets) if offsets else None,
            "ut": span(check.input_ut for check in checks),
            "short": span((1 - check.share for check in checks), 100),
            "weak_short": span((1 - check.weak_share for check in checks), 100),
            "iin_ua": (1e6 * min(figures.input_current[0] for figures in result.sweeps),
                       1e6 * max(figures.input_current[1] for figures in result.sweeps)),
            "predicted_mv": span((entry.input_v for entry in result.predicted.values()), 1000)
            if result.predicted else None}


def prediction_rows(result):
    """Simulated figures with OUT and DUMP at the predictions' point, against the sizing's."""
    rows = []
    for corner in result.corners:
        figures, predicted = result.middle(corner), result.predicted.get(corner.name)
        if figures is None or predicted is None:
            continue
        middle = [entry for entry in figures.linearity
                  if abs(entry.out_v - figures.dump_v) <= GRID_TOLERANCE_V]
        if not middle:
            raise HeadroomError(f"{corner.name}: there is no linearity point with OUT at DUMP")
        middle = middle[0]
        rows.append((corner.name, coded(figures.change_coarse, signed=False),
                     coded((predicted.change_code, predicted.change_lsb), signed=False),
                     coded(middle.dnl), coded((predicted.dnl_code, predicted.dnl_lsb)),
                     coded(middle.inl), coded((predicted.inl_code, predicted.inl_lsb))))
    return rows


def compliance_rows(result):
    beyond = "<= " if result.polarity == "n" else ">= "
    rows = []
    for figures in result.sweeps:
        predicted = result.predicted.get(figures.corner.name)
        error = result.error_pct(figures)
        rows.append((
            figures.corner.name, f"{figures.dump_v:g}", coded(figures.change, signed=False),
            coded(figures.change_coarse, signed=False), f"{figures.change_full:.3f}",
            f"{beyond if figures.compliance_whole else ''}{figures.compliance_v:.3f}",
            "none" if predicted is None
            else f"{Polarity(result.polarity, figures.corner.vdd).volts(predicted.compliance_v):.3f}",
            "none" if error is None else f"{error:+.1f}"))
    return rows


def linearity_rows(result):
    rows = []
    for figures in result.sweeps:
        row = [figures.corner.name, f"{figures.dump_v:g}"]
        for key in ("dnl", "inl"):
            row += [coded(getattr(entry, key)) for entry in figures.linearity]
        rows.append(tuple(row))
    return rows


def settle_rows(result):
    return [(settle.corner, settle.feed, f"{settle.lsb * 1e9:.2f}", settle_us(settle.rise_s),
             settle_us(settle.fall_s), settle_us(settle.reader_rise_s), settle_us(settle.reader_fall_s),
             f"{settle.full_out_v:.3f}", f"{settle.zero_out_v:.3f}")
            for settle in result.settles]


def report_text(result, command):
    design = result.sizing["design"]
    polarity = result.polarity
    vdd = result.corners[0].vdd
    side = Polarity(polarity, vdd)
    reader_model, reader_device = READER[polarity]
    return render(
        "headroom.rst.j2", command=command, design=design, polarity=polarity, full=2 ** design["bits"] - 1,
        vdd=vdd, sizing_path=shown(result.sizing_path), tables=result.sizing["source"]["tables"],
        feed=FEED[polarity], feed_size=size(FEED[polarity].device), iref_ua=IREF_A * 1e6,
        reader_model=reader_model, reader_size=size(reader_device), read_cap_pf=READ_CAP_F * 1e12,
        sweep_ends=[side.volts(volts) for volts in SWEEP_V], sweep_step_mv=SWEEP_STEP_V * 1000,
        dump_points=side.dump_points, first_edge_us=FIRST_EDGE_S * 1e6, second_edge_us=edges()[1] * 1e6,
        rise_ns=RISE_S * 1e9, max_step_ns=MAX_STEP_S * 1e9, stop_us=stop_time() * 1e6,
        corners=[corner.name for corner in result.corners], settle_corners=SETTLE_CORNERS,
        window=sorted(side.volts(volts) for volts in WINDOW_V), middle=side.volts(MIDDLE_V),
        reference=side.volts(SWEEP_V[0]), band=BAND_LSB, coarse_mv=CHANGE_STEP_V * 1000,
        mirror_reference=MIRROR_REFERENCE_V, budgets=result.budgets,
        missing_predictions=[name for name in CORNERS if name not in result.predicted],
        allow_missing=result.allow_missing, rail="VSS" if polarity == "n" else "VDD",
        compliance_rows=compliance_rows(result), prediction_rows=prediction_rows(result),
        out_points=[entry.out_v for entry in result.sweeps[0].linearity], linearity_rows=linearity_rows(result),
        input_node_rows=input_node_rows(result), input_node=input_node_span(result),
        predicted_corners=len(result.predicted), input_rows=input_rows(result), settle_rows=settle_rows(result),
        run_count=len(result.mirrors) + len(result.sweeps) + len(result.settles), settle_us=settle_us,
        trusted=SETTLED_BY * SEGMENT_S * 1e6, misses=misses(result),
        slow=[settle for settle in result.settles if settle.worst_s > result.budgets.settle_aim_s],
        build=Path(result.build).as_posix(), netlist=shown(result.netlist))


def shown(path):
    path = Path(path)
    return path.relative_to(Path.cwd()).as_posix() if path.is_relative_to(Path.cwd()) else path.as_posix()


def summary(result):
    full = 2 ** result.sizing["design"]["bits"] - 1
    lines = []
    for figures in result.sweeps:
        error = result.error_pct(figures)
        worst = {key: figures.worst(key) for key in ("dnl", "inl")}
        lines.append(f"{figures.corner.name:6} DUMP {figures.dump_v:4.2f} V: change_lsb {figures.change[1]:.3f} "
                     f"({figures.change_coarse[1]:.3f} on the {CHANGE_STEP_V * 1000:g} mV grid), "
                     f"compliance {figures.compliance_v:.3f} V"
                     + ("" if error is None else f" ({error:+.1f} % against the prediction)")
                     + "".join(f", {key.upper()} {lsb(value)} at code {code} (OUT {out_v:g} V)"
                               for key, (out_v, code, value) in worst.items()))
    for check in result.mirrors:
        lines.append(f"{check.corner.name}: input node down to {check.input_v * 1000:.1f} mV "
                     f"({check.input_ut:.2f} U_T), where the feeding mirror gives {check.share:.4f} of its current "
                     f"at {MIRROR_REFERENCE_V:g} V")
    for settle in result.settles:
        lines.append(f"{settle.where}: settles {settle_us(settle.rise_s)} us up to {full}, "
                     f"{settle_us(settle.fall_s)} us down to 0")
    found = misses(result)
    lines.append(f"{len(found)} misses" + ("" if not found else ":\n  " + "\n  ".join(found)))
    lines.append("run times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in result.times.items()))
    return "\n".join(lines)


def write_report(result, path, command):
    return write_atomic(path, report_text(result, command))

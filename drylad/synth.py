"""Filter synthesis step"""

import json
import math
import os
from functools import partial
from pathlib import Path

import numpy as np

import sympy

from . import approx, decompose, ideal, ladder, margins, matrices, proof, spec, window


class SynthError(ValueError):
    pass


def bandpass_frequency(omega, centre_hz, bandwidth_hz):
    """Lower and upper band-pass frequencies that a low-pass frequency maps to."""
    half = omega * bandwidth_hz / centre_hz / 2
    upper = centre_hz * (half + math.sqrt(half * half + 1))
    return centre_hz * centre_hz / upper, upper


def node_peaks(sections, fraction, points=2001):
    """Peak gain of every section output over the band (normalised frequency)."""
    omega = np.geomspace(1 - 3 * fraction, 1 + 3 * fraction, points)
    return np.max(np.abs(sections.nodes(1j * omega)), axis=0)


def coupling_sums(sections):
    """Sum of |k| of the coupling capacitors that each node drives."""
    coupling = np.abs(np.array(sections.coupling, dtype=float))
    return dict(zip(sections.names, coupling.sum(axis=0)))


def sections_of(prototype, level, decomposition):
    """Scaled sections of a band-pass prototype, without the proof or the report."""
    zpk = approx.lowpass(prototype.kind, prototype.order, prototype.ripple_db,
                         prototype.stopband_db)
    lowpass = ladder.lowpass_ladder(zpk)
    fraction = prototype.bandwidth_hz / prototype.centre_hz
    individual = matrices.from_network(ladder.bandpass_network(lowpass, fraction),
                                       len(lowpass.shunt))
    peaks = matrices.peak_gains(individual, fraction)
    return decompose.decompose(matrices.scale(individual, peaks / level), decomposition)


def choose(limits, phases, candidates, bandwidth_hz, say, workers=None):
    """Block prototype of the tolerant search around the specification's bandwidth."""
    if workers is None:
        workers = min(margins.WORKERS, os.cpu_count() or 1)
    return margins.search(limits, phases, candidates, bandwidth_hz,
                          progress=lambda text: say(f"search: {text}"), workers=workers)


def design(kind, order, ripple_db, stopband_db, centre_hz, bandwidth_hz, level, name, say,
           decomposition_name):
    """Ladder, matrices, scaling and every decomposition of one band-pass prototype."""
    zpk = approx.lowpass(kind, order, ripple_db, stopband_db)
    lowpass = ladder.lowpass_ladder(zpk)
    fraction = bandwidth_hz / centre_hz
    out = {"lowpass": lowpass.as_dict()}
    say(f"{name}: low-pass ladder, shunt C " + ", ".join(f"{c:.5g}" for c in lowpass.shunt)
        + "".join(f"; arm L {l:.5g}" + (f" with C {c:.5g}" if c else "") for l, c in lowpass.arms))

    # Band edges
    edges = {"passband_hz": bandpass_frequency(1.0, centre_hz, bandwidth_hz)}
    if kind == "elliptic":
        omega_s = approx.stopband_edge(zpk, stopband_db)
        out["stopband_edge_rad_s"] = omega_s
        edges["stopband_hz"] = bandpass_frequency(omega_s, centre_hz, bandwidth_hz)
        edges["zeros_hz"] = [bandpass_frequency(w, centre_hz, bandwidth_hz) for w in lowpass.zeros]
    out["edges"] = edges
    text = ", ".join(f"{key.replace('_hz', '')} " + " and ".join(
        f"{f / 1e3:.1f}" for f in np.ravel(value)) + " kHz" for key, value in edges.items())
    if lowpass.zeros:
        text += f"; zeros at {', '.join(f'{w:.5g}' for w in lowpass.zeros)} rad/s"
    if "stopband_edge_rad_s" in out:
        text += f", stopband edge {out['stopband_edge_rad_s']:.5g} rad/s"
    say(f"{name}: {text}")

    # Matrices of both band-pass transforms
    output_node = len(lowpass.shunt)
    branches = ladder.bandpass_network(lowpass, fraction)
    individual = matrices.from_network(branches, output_node)
    pair = matrices.from_network(ladder.bandpass_network(lowpass, fraction, together=True),
                                 output_node)
    mismatch = float(np.max(np.abs(individual.C - individual.Gamma)))
    say(f"{name}: {individual.representation} representation ({' '.join(individual.names)}), "
        f"C = Gamma within {mismatch:.1e}")
    out["matrices"] = individual.as_dict()
    out["matrices_pair_transform"] = pair.as_dict()

    # Scale every variable to the internal level
    peaks = matrices.peak_gains(individual, fraction)
    scaled = matrices.scale(individual, peaks / level)
    out["scaling"] = {"level": level, "factors": (peaks / level).tolist()}
    out["matrices_scaled"] = scaled.as_dict()

    # Prove the chosen decomposition of the scaled ladder in exact rationals
    exact = proof.exact_scale(proof.exact_matrices(branches, output_node),
                              [sympy.Rational(float(f)) for f in peaks / level])
    proof.prove(exact, decomposition_name)
    out["symbolic_proof"] = decomposition_name
    say(f"{name}: {decomposition_name} sections of the scaled ladder equal the ladder "
        "in exact rationals")

    # Decompose
    out["decompositions"] = {}
    sections = {}
    for decomposition in decompose.NAMES:
        try:
            sections[decomposition] = decompose.decompose(scaled, decomposition)
        except decompose.DecompositionError as error:
            out["decompositions"][decomposition] = {"error": str(error)}
            say(f"{name}: {decomposition} does not apply ({error})")
            continue
        result = sections[decomposition]
        error = np.max(np.abs(result.transfer(1j * np.geomspace(0.5, 2, 200))
                              - individual.transfer(1j * np.geomspace(0.5, 2, 200))))
        out["decompositions"][decomposition] = result.as_dict()
        say(f"{name}: {decomposition} gives {len(result.names)} sections, "
            f"transfer within {error:.1e} of the ladder")
    return out, individual, scaled, sections, zpk


def run(spec_path, build="build", say=print, figures=margins.FIGURES, workers=None):
    filter_spec = spec.read(spec_path)
    if filter_spec.response != "bandpass":
        raise SynthError(f"{spec_path}: only band-pass synthesis is built so far")
    build = Path(build)
    name = filter_spec.name
    centre = filter_spec.centre_hz
    level = filter_spec.level.internal_peak_v / filter_spec.level.input_peak_v
    say(f"drylad synth: {spec_path}, {filter_spec.approximation} band-pass, order "
        f"{filter_spec.order} low-pass, {centre / 1e3:g} kHz centre, "
        f"{filter_spec.bandwidth_hz / 1e3:g} kHz bandwidth")
    report = {"spec": str(spec_path), "generated_by": "drylad synth"}

    # Worked example
    example, example_matrices, _, example_sections, _ = design(
        filter_spec.approximation, filter_spec.order, filter_spec.ripple_db,
        filter_spec.stopband_db, centre, filter_spec.bandwidth_hz, level, "worked example", say,
        filter_spec.decomposition)
    report["worked_example"] = example

    # Centre-frequency windows
    limits = window.Limits(centre, filter_spec.window.ripple_band_hz,
                           filter_spec.window.ripple_max_db, filter_spec.stopband_hz,
                           filter_spec.window.attenuation_min_db)
    phases = (filter_spec.window.phase_deg[0], 0.0, filter_spec.window.phase_deg[1])
    example_prototype = window.Prototype(filter_spec.approximation, filter_spec.order,
                                         filter_spec.ripple_db, filter_spec.stopband_db,
                                         filter_spec.bandwidth_hz, centre)
    example["window"] = window.report(example_prototype, limits, phases)
    say("worked example: " + describe(example["window"]))

    # Block prototype, held under the tolerances at the cell's figures
    cell = margins.load_figures(figures)
    say(f"cell figures from {figures}: Cu {cell.cu_pf:g} pF, g spread {cell.g_sigma:.3%} "
        "between cells, " + ", ".join(
            f"{corner.name} phase {corner.phase_deg:+.3f} degree, cmim x{corner.cmim_scale:.4f}"
            for corner in cell.corners))
    # Keep sections_of a plain function, so that the search's workers can be sent it
    candidates = margins.Candidates(
        partial(sections_of, level=level, decomposition=filter_spec.decomposition), name, centre,
        filter_spec.ideal.output_load_pf, cell, filter_spec.tolerance, limits,
        filter_spec.window.phase_deg, build / "synth" / "margins")
    chosen, tried = choose(limits, phases, candidates, filter_spec.bandwidth_hz, say, workers)
    block, block_matrices, _, block_sections, _ = design(
        chosen.kind, chosen.order, chosen.ripple_db, chosen.stopband_db, centre,
        chosen.bandwidth_hz, level, "block", say, filter_spec.decomposition)
    block["prototype"] = chosen.as_dict()
    block["window"] = window.report(chosen, limits, phases)
    block["search"] = {"prototypes_tried": tried}
    say("block: " + describe(block["window"]))
    result = candidates.report(chosen)
    block["margins"] = {key: value for key, value in result.items() if key != "score"}
    block["margins"]["cell_figures"] = str(figures)
    for line in margins.describe(result, limits):
        say(f"block margins: {line}")
    report["block"] = block

    # Ideal netlists and their read-back
    netlists = {}
    for label, data, sections, reference, cell in (
            ("worked_example", example, example_sections, example_matrices, f"{name}_worked_example"),
            ("block", block, block_sections, block_matrices, name)):
        chosen_sections = sections.get(filter_spec.decomposition)
        if chosen_sections is None:
            raise SynthError(f"{filter_spec.decomposition} does not apply to the {label}")
        sums = coupling_sums(chosen_sections)
        data["coupling_sums"] = {key: float(value) for key, value in sums.items()}
        data["node_peaks"] = dict(zip(chosen_sections.names,
                                      node_peaks(chosen_sections, 0.1).tolist()))
        path = build / "ideal" / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        ideal.write(chosen_sections, path, cell, filter_spec.ideal.g_us, centre,
                    filter_spec.ideal.output_load_pf)
        error = ideal.compare(path, cell, reference, centre,
                              output_scale=float(chosen_sections.output_scale))
        netlists[label] = {"path": str(path), "subcircuit": f"{cell}_ideal",
                           "read_back_error": error}
        say(f"{label}: wrote {path}, read back within {error:.1e} of the ladder at 200 frequencies")
    report["ideal_netlists"] = netlists

    out = build / "synth" / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1, default=_plain) + "\n")
    say(f"drylad synth: wrote {out}")
    return report


def describe(result):
    def span(edges):
        return "empty" if edges is None else f"{edges[0]:+.2%} to {edges[1]:+.2%}"
    phases = result["phases_deg"]
    return (f"ripple {result['ripple_db']:.3f} dB and stopband {result['attenuation_db']:.2f} dB "
            f"at the centre; window {span(result['window'])} (ripple {span(result['ripple_window'])}, "
            f"stopband {span(result['stopband_window'])}), {span(result['window_over_phases'])} "
            f"over {phases[0]:+g} to {phases[-1]:+g} degree of excess phase; at the centre the "
            f"common excess phase may lie in {span_deg(result['phase_window_deg'])}")


def span_deg(edges):
    return "no range" if edges is None else f"{edges[0]:+.3f} to {edges[1]:+.3f} degree"


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not JSON data")

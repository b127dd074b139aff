import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage  # noqa: E402
from mdac import capacitors, measure, model, spectrum, trim  # noqa: E402
from sizing.spice import ngspice  # noqa: E402

CORE = ROOT / "circuits" / "core.sp"
CMFB = ROOT / "circuits" / "cmfb.sp"
LOOP_CAPACITORS = ".param cf_w=19.95u cf_l=19.95u csa_w=14.09u csa_l=14.09u csb_w=14.09u csb_l=14.09u ci_w=9.95u ci_l=9.95u"
LOOP = ROOT / "benches" / "blocks" / "loop.sp"
PIPELINE_SAMPLES = int(os.environ.get("MODEL_SAMPLES", "1024"))
PIPELINE_SEED = 1

# STAGE RAMP
# Two levels in the D = 0 and D = +1 segments, each 150 mV or more from a threshold, where the
# stage's decision must be the ideal one and the model's comparators decide alike. The D = -1
# segment mirrors D = +1 in a stage without mismatch.
RAMP = [(0.0, 0.0, "lead")] + [(level, 0.0, "ramp") for level in (-0.05, 0.05, 0.4, 0.75)]

# BLOCK PAIRS
# Ideal differential residue and decision of each pair. A pair's halves take +vin_d/2 and
# -vin_d/2 with complementary plates, so the pair at -y is the mirror of the pair at y.
PAIRS = [(0.0, 0), (0.4, 0), (0.8, -1)]
PLATES = {0: "pdb 0 vdd pd", -1: "vdd pd vdd pd", 1: "pdb 0 pdb 0"}


def compose(deck, conditions, code, replace=()):
    title, body = deck.read_text().split("\n", 1)
    body = stage.INCLUDE.sub(lambda match: f".include {ROOT / match.group(1)}", body)
    for old, new in replace:
        if old not in body:
            raise RuntimeError(f"{deck.name} has no line {old!r}")
        body = body.replace(old, new)
    return "\n".join([title, f".include {conditions.header}", f".include {conditions.netlist}",
                      stage.code_param(code), body])


# TRANSISTOR STAGE
def stage_ramp(conditions, code):
    """Inputs, decisions and residues of a short stage ramp, and the time from p2 to where they are read.

    The residues are read when clk rises, just before the next stage samples them. p2 + 9 ns lies
    past that at the slow corners, where the next stage's switches have already kicked the outputs.
    """
    record = stage.transient("record", conditions, code, conditions.folder / "ramp", RAMP, False,
                             stage.RECORD_WAVES)
    ramp = stage.roles(record, RAMP) == "ramp"
    high, low = record.decisions()
    amplify = float(np.mean(record.ends[ramp] - record.p2[ramp]))
    return record.inputs()[ramp], (high + low - 1)[ramp], record.residues()[ramp], amplify


# BLOCK RUNS
def stage_capacitors():
    """The loop deck's capacitor line with the positive half's sizes from the stage netlist."""
    sizes = {**capacitors.sizes(CORE.read_text()), **capacitors.sizes(CMFB.read_text())}
    names = {"cf": capacitors.FEEDBACK, "csa": capacitors.SAMPLING[0], "csb": capacitors.SAMPLING[1], "ci": "XCIP"}
    missing = [name for name in names.values() if name not in sizes]
    if missing:
        raise RuntimeError(f"the stage netlist lacks {', '.join(missing)}")
    values = " ".join(f"{short}_w={sizes[name][0] * 1e6:.4g}u {short}_l={sizes[name][1] * 1e6:.4g}u"
                      for short, name in names.items())
    return f".param {values}"


def block_pair(conditions, code, index, window):
    """Differential output of one pair of ringamp half circuits in closed loop, window after p2.

    Pairs run one a deck: five pairs in one deck cost eight times one pair.
    """
    residue, decision = PAIRS[index]
    half = (residue + decision * conditions.vref) / 4
    lines = [f"xpair {PLATES[decision]} {PLATES[-decision]} dz0 dz1 dz2 dz3 vrefp vrefn vq p1 p1b p1e p1eb "
             f"p2 p2b nextp1 nextp1b nextp2 nextp2b vdd outa outb pair vin1={{vcm{half:+.6f}}} vpre1={{vcm}} "
             f"vin2={{vcm{-half:+.6f}}} vpre2={{vcm}}",
             ".meas tran residue_a find v(outa) when v(settle)={vdd/2} rise=1",
             ".meas tran residue_b find v(outb) when v(settle)={vdd/2} rise=1",
             ".save v(outa) v(outb) v(settle)"]
    # p2 rises within 2.5 ns of clk falling at every corner
    text = compose(LOOP, conditions, code, [(".param tlong=40n", f".param tlong={window + 2.5e-9:.4e}"),
                                            (".param tsettle=9n", f".param tsettle={window:.4e}"),
                                            (LOOP_CAPACITORS, stage_capacitors())])
    folder = conditions.folder / f"pair{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pairs.sp").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(text)
    try:
        log, seconds = ngspice(folder)
    except RuntimeError as error:
        raise RuntimeError(f"block pair {index} failed: {error}") from None
    with stage.CPU_LOCK:
        stage.CPU["blocks"] = stage.CPU.get("blocks", 0.0) + seconds
    values = measure.read_figures(log, ["residue_a", "residue_b"])
    return values["residue_a"] - values["residue_b"]


def gain_table(conditions, ratio, outputs):
    """Gain factors against differential output voltage, and the offset, from the pairs' outputs."""
    ideal = np.array([(1 + ratio) * (residue + decision * conditions.vref) / 2 - decision * ratio * conditions.vref
                      for residue, decision in PAIRS])
    outputs = np.asarray(outputs)
    zero = np.flatnonzero(ideal == 0)
    if zero.size != 1:
        raise RuntimeError("the block pairs need exactly one pair at zero residue for the offset")
    offset = float(outputs[zero[0]])
    others = ideal != 0
    factors = (outputs[others] - offset) / ideal[others]
    voltages = outputs[others]
    table = sorted(zip(np.concatenate([2 * offset - voltages, voltages]), np.concatenate([factors, factors])))
    return [(float(voltage), float(factor)) for voltage, factor in table], offset


# MODEL
def model_ramp(folder, parameters, vin_d):
    rows = model.run_ramp(folder, parameters, list(vin_d))
    inputs, decisions, outputs = (np.array(column) for column in zip(*rows))
    if not np.allclose(inputs, vin_d, rtol=0, atol=1e-9):
        raise RuntimeError("the model ramp returned other inputs than it was given")
    return decisions, outputs


def measure_part(conditions):
    figures = {}
    code, found = trim.code_for_part(lambda: stage.trim_part(conditions), "model bench")
    figures.update(found)
    figures["cpu_trim_s"] = stage.CPU.pop("steps", 0.0) + stage.CPU.pop("bias", 0.0)

    ratio = capacitors.ratio(CORE.read_text(), *capacitors.corner_density(conditions.header.read_text()))
    with ThreadPoolExecutor(max_workers=conditions.jobs) as pool:
        ramp_job = pool.submit(stage_ramp, conditions, code)
        noise_job = pool.submit(stage.run_deck, "noise", conditions, code)
        vin_d, decisions, residues, amplify = ramp_job.result()
        pair_jobs = [pool.submit(block_pair, conditions, code, index, amplify) for index in range(len(PAIRS))]
        outputs = [job.result() for job in pair_jobs]
        noise = noise_job.result()
    table, offset = gain_table(conditions, ratio, outputs)

    # The corners carry no mismatch, so the comparators take the ideal thresholds.
    parameters = conditions.folder / "stage.params"
    model.write_params(parameters, {
        "ratio": ratio, "vref": conditions.vref, "threshold": conditions.vfs / 8,
        "offset_high": 0.0, "offset_low": 0.0, "offset": offset,
        "noise": noise["noise_uv"] * 1e-6 * stage.STAGE_GAIN, "seed": PIPELINE_SEED, "gain": table})

    model_decisions, model_residues = model_ramp(conditions.folder / "model_ramp", parameters, vin_d)
    gain = measure.segment_gain(vin_d, residues, decisions)
    gain_model = measure.segment_gain(vin_d, model_residues, model_decisions)
    figures.update({"gain_error_pct": abs(gain_model / gain - 1) * 100, "stage_gain_model": gain_model,
                    "stage_gain_transistors": gain, "capacitor_ratio": ratio,
                    "gain_factor_min": min(factor for _, factor in table),
                    "gain_factor_max": max(factor for _, factor in table), "amplify_ns": amplify * 1e9,
                    "noise_output_uv": noise["noise_uv"] * stage.STAGE_GAIN,
                    "decisions_unlike_model": int(np.count_nonzero(model_decisions != decisions))})

    codes, words = model.run_pipeline(conditions.folder / "pipeline", parameters, PIPELINE_SAMPLES,
                                      seed=PIPELINE_SEED)
    sndr, sfdr = spectrum.figures(codes)
    figures.update({"sndr_db": sndr, "sfdr_db": sfdr, "stage1_weight_lsb": words[0]})
    figures.update({f"cpu_{name}_s": seconds for name, seconds in stage.CPU.items()})
    return figures


def main():
    return stage.run_bench(measure_part)


if __name__ == "__main__":
    sys.exit(main())

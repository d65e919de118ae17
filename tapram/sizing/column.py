"""Column sizes: StrongARM input pair, tail and latch, sampled reference node."""

import math
import os
import re
from pathlib import Path

from tapram import tables
from tapram.sizing.array import bitline_cap
from tapram.sizing.decoder import gate_cap

VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}

INPUT_W, INPUT_L = 3.0, 0.3
TAIL_W = 0.5
LATCH_NW, LATCH_NL = 2.0, 0.3
LATCH_PW, LATCH_PL = 1.0, 0.15
SAMPLE_CAP_W = SAMPLE_CAP_L = 2.0                # MIM, um
MIM_F_PER_UM2 = 2e-15
VREF_DROP = 0.2

# Decision shift per mV of threshold shift on one device, from 30 mV gate shifts in the margin
# bench at ss_cold (5 mV steps). The PMOS pair moved the decision by less than one step.
SENSITIVITY = {"input": 0.83, "latch_n": 0.83, "latch_p": 0.0}

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"


def pelgrom(device, models=MODELS):
    """Threshold mismatch coefficient of the kit in V um, read from its global model parameters."""
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    match = re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", Path(models).read_text())
    if not match:
        raise ValueError(f"{name} not found in {models}")
    return float(match.group(1))


def threshold_sigma(device, w, l, models=MODELS):
    """Threshold sigma of one device in V. The kit scales the nfet_01v8 draw with its geometry."""
    sigma = pelgrom(device, models) / math.sqrt(w * l)
    if device == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def offset_sigma():
    """Input-referred offset sigma of the latch, each pair's difference weighted by its sensitivity."""
    parts = {
        "input": threshold_sigma("nfet_01v8", INPUT_W, INPUT_L),
        "latch_n": threshold_sigma("nfet_01v8", LATCH_NW, LATCH_NL),
        "latch_p": threshold_sigma("pfet_01v8", LATCH_PW, LATCH_PL),
    }
    referred = {name: math.sqrt(2) * sigma * SENSITIVITY[name] for name, sigma in parts.items()}
    return parts, referred, math.sqrt(sum(value**2 for value in referred.values()))


def kickback(corner):
    """Gate capacitance of one input, the bitline and the sampled reference node."""
    vdd = VDD[corner]
    c_input = gate_cap("nfet_01v8", INPUT_W, INPUT_L, corner=corner, vgs=vdd - VREF_DROP - 0.3, vds=0.3)
    c_sample = MIM_F_PER_UM2 * SAMPLE_CAP_W * SAMPLE_CAP_L + c_input
    return c_input, bitline_cap(corner), c_sample


def main():
    for corner in VDD:
        vdd = VDD[corner]
        c_input, c_bitline, c_sample = kickback(corner)
        tail = TAIL_W * tables.lookup("nfet_01v8", "id", 0.15, vdd, 0.3, corner=corner)
        print(f"{corner}: input gate {c_input * 1e15:.1f} fF on a {c_bitline * 1e15:.1f} fF bitline, "
              f"sampled reference {c_sample * 1e15:.1f} fF, tail at most {tail * 1e6:.0f} uA")

    parts, referred, total = offset_sigma()
    print("threshold sigma of one device, and of its pair at the input:")
    for name in parts:
        print(f"  {name}: {parts[name] * 1e3:.1f} mV, {referred[name] * 1e3:.1f} mV")
    print(f"offset sigma at the input: {total * 1e3:.1f} mV, 3 sigma {3 * total * 1e3:.0f} mV")


if __name__ == "__main__":
    main()

"""Column sizes: StrongARM input pair and tail, sampled reference node, regeneration."""

from tapram import tables
from tapram.sizing.array import bitline_cap
from tapram.sizing.decoder import gate_cap

VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}

INPUT_W, INPUT_L = 3.0, 0.3
TAIL_W = 2.0
LATCH_NW, LATCH_PW = 1.0, 1.0
SAMPLE_CAP_W, SAMPLE_CAP_L = 2.0, 0.6
VREF_DROP = 0.2


def kickback(corner):
    """Share of the tail's fall that reaches each input, by capacitive division."""
    vdd = VDD[corner]
    c_input = gate_cap("nfet_01v8", INPUT_W, INPUT_L, corner=corner, vgs=vdd - VREF_DROP - 0.3, vds=0.3)
    c_bitline = bitline_cap(corner)
    c_sample = gate_cap("nfet_01v8", SAMPLE_CAP_W, SAMPLE_CAP_L, corner=corner, vgs=vdd - VREF_DROP, vds=0.1)
    return c_input, c_bitline, c_sample


def regeneration(corner):
    """Latch time constant: output node capacitance over one cross-coupled pair's gm at mid-rail."""
    vdd = VDD[corner]
    gm = LATCH_NW * tables.lookup("nfet_01v8", "gm", 0.15, vdd / 2, vdd / 2, corner=corner)
    gm += LATCH_PW * tables.lookup("pfet_01v8", "gm", 0.15, vdd / 2, vdd / 2, corner=corner)
    c_out = (gate_cap("nfet_01v8", LATCH_NW, corner=corner, vgs=vdd / 2) + gate_cap("pfet_01v8", LATCH_PW, corner=corner, vgs=vdd / 2)
             + gate_cap("nfet_01v8", 0.84, corner=corner, vgs=vdd / 2) + 2e-15)
    return c_out / gm


def main():
    for corner in VDD:
        vdd = VDD[corner]
        c_input, c_bitline, c_sample = kickback(corner)
        tail = TAIL_W * tables.lookup("nfet_01v8", "id", 0.15, vdd, 0.3, corner=corner)
        print(f"{corner}: input gate {c_input * 1e15:.1f} fF on a {c_bitline * 1e15:.1f} fF bitline, "
              f"sampled reference {c_sample * 1e15:.1f} fF, tail {tail * 1e6:.0f} uA, "
              f"regeneration {regeneration(corner) * 1e12:.0f} ps")
    print("The sampled reference is half the bitline, so it dips further under the kick and the")
    print("flip point sits above the bitline. Its size was set in the margin bench: about")
    print("+35 mV at tt and ss_cold, on the side that favours a 0.")


if __name__ == "__main__":
    main()

"""Trunk resistance in iout and vcm against branch weights taken from code 0 or from midscale."""

import numpy as np

import r2r_model as model

CODES = np.arange(1 << model.BITS)
TRUNKS = (0.2, 1.0, 2.0)


def main():
    ideal = model.solve(CODES)
    for ohms in TRUNKS:
        label = f"{ohms:g}".replace(".", "p")
        direct = model.solve(CODES, rw=ohms)
        lsb = model.lsb(direct)
        ideal_step = (ideal[2048] - ideal[2047]) / model.lsb(ideal)
        print(f"direct_step_2048_error_lsb_rw{label} = {(direct[2048] - direct[2047]) / lsb - ideal_step:.4f}")
        print(f"direct_dnl_lsb_rw{label} = {model.worst(model.dnl(direct)):.4f}")
        print(f"direct_inl_lsb_rw{label} = {model.worst(model.inl(direct)):.4f}")

        for method, weights in (("zero", model.weights_from_zero(direct)),
                                ("midscale", model.weights_from_midscale(direct))):
            swept = model.sweep(direct[0], weights)
            error = model.carry_error(direct, swept)
            print(f"carry_error_lsb_{method}_rw{label} = {model.worst(error):.4f}")
            print(f"carry_error_lsb_2048_{method}_rw{label} = {error[-1]:.4f}")
            print(f"sweep_dnl_lsb_{method}_rw{label} = {model.worst(model.dnl(swept)):.4f}")


if __name__ == "__main__":
    main()

"""Amplifier offset between iout and vcm against the INL of the complementary ladders."""

import numpy as np

import r2r_model as model

CODES = np.arange(1 << model.BITS)
CARRIES = [(1 << k) - 1 for k in range(1, model.BITS)] + [1 << k for k in range(1, model.BITS)]


def main():
    baseline = model.solve(CODES)
    lsb = model.lsb(baseline)
    print(f"lsb_na = {lsb * 1e9:.4f}")

    # INL over every code
    for label, vos in (("0", 0.0), ("50u", 50e-6), ("1m", 1e-3)):
        currents = model.solve(CODES, vos=vos)
        error = model.inl(currents)
        shift = (model.carry_steps(currents) - model.carry_steps(baseline)) / lsb
        print(f"inl_lsb_vos{label} = {model.worst(error):.4f}")
        print(f"inl_lsb_code1365_vos{label} = {error[1365]:.4f}")
        print(f"inl_lsb_carries_vos{label} = {model.worst(error[CARRIES]):.4f}")
        print(f"dnl_lsb_vos{label} = {model.worst(model.dnl(currents)):.4f}")
        print(f"carry_shift_lsb_vos{label} = {model.worst(shift):.4f}")
        print(f"carry_shift_lsb_2048_vos{label} = {shift[-1]:.4f}")
        print(f"inl_lsb_2vos_over_r_vos{label} = {-2 * vos / model.R / lsb:.4f}")

        # The conductance at iout is not a sum over bits, so a sweep of
        # weights taken at an offset misses its shape.
        swept = model.sweep(currents[0], model.weights_from_zero(currents))
        print(f"sweep_inl_lsb_vos{label} = {model.worst(model.inl(swept)):.4f}")
        print(f"sweep_inl_lsb_code1365_vos{label} = {model.inl(swept)[1365]:.4f}")
        print(f"sweep_carry_error_lsb_vos{label} = {model.worst(model.carry_error(currents, swept)):.4f}")

    # Conductance at iout, in units of 1/R
    probe = 1e-3
    for code in (0, 1365, 2047, 2048, 4095):
        shift = model.solve([code]) - model.solve([code], vos=probe)
        print(f"g_iout_r_code{code} = {shift[0] / probe * model.R:.4f}")

    # Calibration compares branch k of ladder A with its lower branches plus the
    # termination, ladder B held at code 0, so an offset matters only through the
    # difference in conductance between those two states.
    for k in range(8, model.BITS):
        def conductance(code, term):
            held = dict(codes=[code], codes_b=[0], ta=term)
            return (model.solve(**held) - model.solve(**held, vos=probe))[0] / probe * model.R
        difference = conductance(1 << k, False) - conductance((1 << k) - 1, True)
        print(f"calibration_dg_r_branch{k} = {difference:.1e}")


if __name__ == "__main__":
    main()

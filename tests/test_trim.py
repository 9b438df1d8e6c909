import numpy as np
import pytest

from trim import CODES, Sweep, TrimError, choose_code, read_sweep
from trim.__main__ import main

CASES = "tests/cases"
STEP_MV = 1.5
FORCED_V = 1.150


def synthetic_sweep(offset_mv, forced_v=FORCED_V):
    code = np.arange(CODES)
    threshold_v = FORCED_V + ((16 - code) * STEP_MV + offset_mv) * 1e-3
    flag = (forced_v < threshold_v).astype(int)
    return Sweep(code=code, vout_v=np.full(CODES, forced_v), flag=flag)


def write_sweep(path, sweep):
    lines = ["code,vout_v,flag"]
    lines += [f"{c},{v:.5f},{f}" for c, v, f in zip(sweep.code, sweep.vout_v, sweep.flag)]
    path.write_text("\n".join(lines) + "\n")


def residual_mv(offset_mv, code):
    return (16 - code) * STEP_MV + offset_mv


def test_known_crossing():
    # threshold 1.150 + 2.2 mV at code 16: codes up to 17 fire, 18 is the first quiet one
    assert choose_code(synthetic_sweep(2.2)) == 18


@pytest.mark.parametrize("offset_mv", [-21.0, -7.3, -0.4, 0.4, 7.3, 20.0])
def test_offsets_of_both_signs(offset_mv):
    code = choose_code(synthetic_sweep(offset_mv))
    assert -STEP_MV < residual_mv(offset_mv, code) <= 0.0


def test_offset_sign_moves_code_the_right_way():
    assert choose_code(synthetic_sweep(6.0)) > 16 > choose_code(synthetic_sweep(-6.0))


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "sweep.csv"
    write_sweep(path, synthetic_sweep(-4.0))
    assert choose_code(read_sweep(path)) == 14
    assert main([str(path)]) == 0
    assert "code = 14" in capsys.readouterr().out


def test_skipped_code_is_caught():
    with pytest.raises(TrimError, match="code 12 is missing"):
        choose_code(read_sweep(f"{CASES}/sweep_skipped_code.csv"))


def test_garbled_file_fails():
    with pytest.raises(TrimError, match="line 10: not a number"):
        read_sweep(f"{CASES}/sweep_garbled.csv")
    assert main([f"{CASES}/sweep_garbled.csv"]) == 1


def test_truncated_file_fails():
    with pytest.raises(TrimError, match="truncated"):
        read_sweep(f"{CASES}/sweep_truncated.csv")


def test_truncated_at_a_line_end_fails(tmp_path):
    path = tmp_path / "short.csv"
    sweep = synthetic_sweep(0.0)
    write_sweep(path, Sweep(sweep.code[:20], sweep.vout_v[:20], sweep.flag[:20]))
    with pytest.raises(TrimError, match="codes 20 to 31 are missing"):
        choose_code(read_sweep(path))


def test_missing_file_fails():
    assert main([f"{CASES}/no_such_sweep.csv"]) == 1


def test_out_of_range_fails():
    with pytest.raises(TrimError, match="never reads 0"):
        choose_code(synthetic_sweep(40.0))
    with pytest.raises(TrimError, match="never reads 1"):
        choose_code(synthetic_sweep(-40.0))


def test_non_monotonic_flag_fails():
    sweep = synthetic_sweep(0.0)
    sweep.flag[25] = 1
    with pytest.raises(TrimError, match="rises again at code 25"):
        choose_code(sweep)


def test_drifting_forced_level_fails():
    sweep = synthetic_sweep(0.0)
    sweep.vout_v[5] += 1e-3
    with pytest.raises(TrimError, match="not held"):
        choose_code(sweep)

"""Process facts of uvt/tech/process.yaml are re-measured: the n/p drive ratio the domino
keepers are sized from agrees with the models within 2 %, and the comparator refuses a stated
value just past that limit on either side."""
import pytest

from uvt.characterize.process import REL_TOLERANCE, drive_ratio, ratio_within, stated_ratio
from uvt.tech import corner

JUST_PAST = 0.001               # 0.1 % past the limit: 2.1 % off fails, 1.9 % off passes


@pytest.mark.check("n/p drive ratio")
def test_drive_ratio_matches_process_yaml(tmp_path):
    measured = drive_ratio(corner("tt"), tmp_path)
    stated = stated_ratio()
    problems = ratio_within(measured, stated)
    assert not problems, (f"measured n/p drive ratio {measured:.4f} (tt), process.yaml states "
                          f"{stated:g}: {problems}")


@pytest.mark.damage("process.yaml drive ratio 2.1 % {side}", caught_by="n/p drive ratio check")
@pytest.mark.parametrize("side, sign", [("high", +1), ("low", -1)])
def test_ratio_just_past_the_limit_is_refused(side, sign):
    """process.yaml's value stands for the measured one (no simulation); a damaged copy states
    it x 1.021 or x 0.979 (refused), x 1.019 or x 0.981 (accepted)."""
    measured = stated_ratio()
    outside = measured * (1 + sign * (REL_TOLERANCE + JUST_PAST))
    inside = measured * (1 + sign * (REL_TOLERANCE - JUST_PAST))
    problems = ratio_within(measured, outside)
    assert problems and f"{outside:g}" in problems[0], problems
    assert ratio_within(measured, inside) == []

import pytest

from model import budget
from test_model_figures import step_deck, write_run, write_waves

PAIRS = {"data": ("v(rx_dp)", "v(rx_dn)"), "clock": ("v(rx_cp)", "v(rx_cn)")}


@pytest.mark.parametrize("lane", ["data", "clock"])
def test_step_deck_with_its_pair_swapped_fails(tmp_path, lane):
    # The stepping pair falls instead of rising, so its falling step is past its
    # middle from the first sample. The model must stop here rather than build a
    # closed eye on a fall delay of 2 ns.
    run = write_run(tmp_path / "run")
    waves = step_deck(lane, 0.0, 0.0)
    plus, minus = PAIRS[lane]
    waves[plus], waves[minus] = waves[minus], waves[plus]
    write_waves(run / f"{lane}_step_waves.txt", waves)
    with pytest.raises(ValueError):
        budget.build(run)

from pathlib import Path

import pytest

from minhold import kits, ngspice

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


DIVIDER = case("divider.sp")


def run(tmp_path, name, body, **options):
    return ngspice.run([ngspice.Deck(name, body, **options)], tmp_path)[0]


def test_good_deck_gives_its_figure(tmp_path):
    assert run(tmp_path, "divider", DIVIDER, wants=("half",))["half"] == pytest.approx(0.5)


def test_unknown_device_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="unknown_device"):
        run(tmp_path, "unknown_device", case("unknown_device.sp"))


def test_syntax_error_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="bad_line"):
        run(tmp_path, "bad_line", case("syntax_error.sp"))


def test_failed_measure_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="no_crossing.*measure crossing failed"):
        run(tmp_path, "no_crossing", case("no_crossing.sp"))


def test_missing_figure_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="no_figure.*no figure quarter"):
        run(tmp_path, "no_figure", DIVIDER, wants=("half", "quarter"))


def test_garbled_figure_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="garbled.*half is not a finite number"):
        run(tmp_path, "garbled", DIVIDER.replace("$&half", "nan"), wants=("half",))


def test_time_out_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="slow.*no result after 1 s"):
        run(tmp_path, "slow", case("slow_transient.sp"), timeout=1)


def test_shared_run_folder_is_refused(tmp_path):
    with pytest.raises(ngspice.RunError, match="share a name"):
        ngspice.run([ngspice.Deck("twin", DIVIDER), ngspice.Deck("twin", DIVIDER)], tmp_path)


def test_deck_of_nokit_is_refused(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        run(tmp_path, "divider", DIVIDER, kit="nokit")


# the acquire bench's two passes must belong to one mismatch sample; ngspice keeps it across reset only
# where the deck sets its seed, which the runner's header does
@pytest.mark.parametrize("seed", [7, 8])
def test_runner_keeps_the_sample_across_reset(tmp_path, seed):
    figures = run(tmp_path, f"reset_{seed}", case("reset_sample.sp"), seed=seed, wants=("first", "second"))
    assert figures["second"] == figures["first"]
    assert abs(figures["first"] - 1.0) > 1e-6


def test_samples_of_two_seeds_differ(tmp_path):
    found = [run(tmp_path, f"seed_{seed}", case("reset_sample.sp"), seed=seed)["first"] for seed in (7, 8)]
    assert found[0] != found[1]


def test_worker_count_follows_the_cores_allowed(tmp_path, monkeypatch):
    used = []
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {4, 5})
    monkeypatch.setattr(ngspice, "ThreadPoolExecutor", lambda count: used.append(count) or _Pool())
    ngspice.run([ngspice.Deck(f"deck_{index}", DIVIDER) for index in range(5)], tmp_path)
    ngspice.run([ngspice.Deck(f"deck_{index}", DIVIDER) for index in range(5)], tmp_path, workers=3)
    assert used == [2, 3]


class _Pool:
    def __enter__(self):
        return self

    def __exit__(self, *arguments):
        return False

    def map(self, function, items):
        return [None for _ in items]

import pytest

from minhold import kits, ngspice

DIVIDER = """
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
.endc
"""


def run(tmp_path, name, body, **options):
    return ngspice.run([ngspice.Deck(name, body, **options)], tmp_path)[0]


def test_good_deck_gives_its_figure(tmp_path):
    assert run(tmp_path, "divider", DIVIDER, wants=("half",))["half"] == pytest.approx(0.5)


def test_unknown_device_names_the_deck(tmp_path):
    body = "Vd d 0 1\nVg g 0 1\nX1 d g 0 0 sky130_fd_pr__nofet w=1 l=1\n.op\n"
    with pytest.raises(ngspice.RunError, match="unknown_device"):
        run(tmp_path, "unknown_device", body)


def test_syntax_error_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="bad_line"):
        run(tmp_path, "bad_line", "V1 a 0 1\nR1 a 0\n.op\n")


def test_failed_measure_names_the_deck(tmp_path):
    body = "V1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a 0 1k\n.tran 0.1n 20n\n.meas tran crossing when v(a)=2 rise=1\n"
    with pytest.raises(ngspice.RunError, match="no_crossing.*measure crossing failed"):
        run(tmp_path, "no_crossing", body)


def test_missing_figure_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="no_figure.*no figure quarter"):
        run(tmp_path, "no_figure", DIVIDER, wants=("half", "quarter"))


def test_garbled_figure_names_the_deck(tmp_path):
    with pytest.raises(ngspice.RunError, match="garbled.*half is not a finite number"):
        run(tmp_path, "garbled", DIVIDER.replace("$&half", "nan"), wants=("half",))


def test_time_out_names_the_deck(tmp_path):
    body = "V1 a 0 sin(0 1 1meg)\nR1 a b 1k\nC1 b 0 1n\n.tran 1p 10m\n.control\nrun\n.endc\n"
    with pytest.raises(ngspice.RunError, match="slow.*no result after 1 s"):
        run(tmp_path, "slow", body, timeout=1)


def test_shared_run_folder_is_refused(tmp_path):
    with pytest.raises(ngspice.RunError, match="share a name"):
        ngspice.run([ngspice.Deck("twin", DIVIDER), ngspice.Deck("twin", DIVIDER)], tmp_path)


def test_nokit_is_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.get("nokit")


def test_deck_of_nokit_is_refused(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        run(tmp_path, "divider", DIVIDER, kit="nokit")

from ... import benches, kits, ngspice


def capture_centre(circuit, kit, folder="build/runs/size", workers=None, progress=None):
    """Centre of the capture bench's readings at tt and 3.3 V (mV), and the readings."""
    deck = ngspice.Deck("capture_centre", benches.body("detector", "capture", circuit),
                        ngspice.Corner("tt", "tt", 3.3, 27.0), kit=kit, wants=("error_mv",))
    return benches.readings_centre(ngspice.run([deck], folder, workers, progress=progress)[0], deck.name)


# hold is swept at DC until MP1, diode-connected, carries a ten-thousandth of the pull-up current, which is where MN1
# carries the pull-up current; a source pins hold, because MP2 would otherwise charge it to vdd
BALANCE_SHARE = 1e-4
BALANCE_STEP = 0.5e-3


def balance_deck(circuit, kit, peak, corner):
    mp1, mp4 = (kits.get(kit).current("pmos", f"x1.x{name}") for name in ("mp1", "mp4"))
    body = f"""{circuit}
vdd vdd 0 {{vdd}}
vin in 0 {peak:g}
x1 vdd 0 in out detector
vhold x1.hold 0 {peak:g}
.control
save all {mp1} {mp4}
dc vhold {peak + 0.3:g} {peak + 1.4:g} {BALANCE_STEP:g}
let share = {mp1} / {mp4}
meas dc held when share={BALANCE_SHARE:g} fall=1
set held_v = $&held
alter vhold dc = $held_v
save all {mp4}
op
echo "held = $held_v"
let out_v = v(out)
let tail_v = v(x1.tail)
let node_a_v = v(x1.a)
let pull_up_a = {mp4}
let error_mv = (out_v - {peak:g}) * 1000
print out_v tail_v node_a_v pull_up_a error_mv
.endc"""
    return ngspice.Deck(f"balance_{corner.name}_{peak:g}", body, corner, kit=kit,
                        wants=("held", "out_v", "tail_v", "node_a_v", "pull_up_a", "error_mv"))


def static_balance(circuit, kit, peaks, corner=None, folder="build/runs/balance", workers=None, progress=None):
    """{peak: figures of the DC balance}: the held voltage, out, tail, node a, the pull-up current and the error."""
    corner = corner or ngspice.Corner("tt", "tt", 3.3, 27.0)
    decks = [balance_deck(circuit, kit, peak, corner) for peak in peaks]
    return dict(zip(peaks, ngspice.run(decks, folder, workers, progress=progress)))

"""dunestrobe.extraction: fingers merged with their areas on the right nets, capacitors summed,
probe names given to one unit of a bit, and unread input refused."""
import pytest

from dunestrobe import extraction

HV = "sky130_fd_pr__nfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Three fingers of one switch: drain and source swap from finger to finger, as on a drawn
# device whose stripes alternate; one outer stripe carries a larger area.
SWITCH = f"""* test
.subckt t outp outn b0 vdd vss
X0 a g c vss {HV} ad=1.5 pd=10 as=1.0 ps=9 w=9 l=0.5
X1 c g a vss {HV} ad=1.0 pd=9 as=1.0 ps=9 w=9 l=0.5
X2 a g c vss {HV} ad=1.0 pd=9 as=2.0 ps=11 w=9 l=0.5
Cw0 a c 1e-15
Cw1 c a 2e-15
Cw2 a vss 3e-15
.ends t
"""


def _devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_become_one_device_with_areas_on_their_nets():
    out = extraction.reduce(SWITCH)
    (dev,) = _devices(out)
    params = dict(w.split("=") for w in dev if "=" in w)
    assert dev[1:5] == ["a", "g", "c", "vss"]
    assert params["m"] == "3" and params["w"] == "9"
    # net a holds 1.5 + 1.0 + 1.0 um2 over three fingers, net c 1.0 + 1.0 + 2.0
    assert float(params["ad"]) == pytest.approx(3.5 / 3, rel=1e-5)
    assert float(params["as"]) == pytest.approx(4.0 / 3, rel=1e-5)
    assert float(params["pd"]) == pytest.approx(28 / 3, rel=1e-5)
    assert float(params["ps"]) == pytest.approx(29 / 3, rel=1e-5)


def test_capacitors_between_one_pair_summed_in_either_order():
    caps = [line.split() for line in extraction.reduce(SWITCH).splitlines() if line.startswith("C")]
    values = {tuple(sorted(c[1:3])): float(c[3]) for c in caps}
    assert values == {("a", "c"): pytest.approx(3e-15), ("a", "vss"): pytest.approx(3e-15)}


def test_different_gates_or_widths_stay_apart():
    text = SWITCH.replace("X2 a g c", "X2 a h c").replace("X1 c g a vss " + HV + " ad=1.0 pd=9 as=1.0 ps=9 w=9",
                                                            "X1 c g a vss " + HV + " ad=1.0 pd=9 as=1.0 ps=9 w=8")
    assert len(_devices(extraction.reduce(text))) == 3


# A bank of one bit, two units, with the drivers b0 -> d -> g; no net carries the probe names.
BANK = f"""* bank
.subckt t outp outn b0 vdd vss
X0 d b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 d b0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X2 g d vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 g d vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X4 p1 q1 n1 vss {HV} ad=1 pd=9 as=1 ps=9 w=9 l=0.5
X5 outp p1 {MIM} l=5 w=5
X6 outn n1 {MIM} l=5 w=5
X7 g q1 vss {RES} l=100
X8 n2 q2 p2 vss {HV} ad=1 pd=9 as=1 ps=9 w=9 l=0.5
X9 outp p2 {MIM} l=5 w=5
X10 outn n2 {MIM} l=5 w=5
X11 q2 g vss {RES} l=100
.ends t
"""


def test_probe_names_go_to_one_unit_na_on_the_outp_side():
    out = extraction.reduce(BANK, probe_bits=[0])
    devs = {d[0]: d for d in _devices(out)}
    assert devs["X4"][1:4] == ["na0_0", "gi0_0", "nb0_0"]
    assert devs["X5"][1:3] == ["outp", "na0_0"] and devs["X6"][1:3] == ["outn", "nb0_0"]
    assert devs["X8"][1:4] == ["n2", "q2", "p2"]


def test_probe_names_kept_where_present_and_a_swapped_unit_read_right():
    named = BANK.replace("p2", "na0_0").replace("n2", "nb0_0").replace("q2", "gi0_0")
    assert extraction.reduce(named, probe_bits=[0]) == extraction.reduce(named)
    # the second unit alone (drain on nb's side): na is still the net on outp's MIM
    second = "\n".join(line for line in BANK.splitlines() if not line.startswith(("X4 ", "X5 ", "X6 ", "X7 ")))
    devs = {d[0]: d for d in _devices(extraction.reduce(second, probe_bits=[0]))}
    assert devs["X8"][1:4] == ["nb0_0", "gi0_0", "na0_0"]


def test_no_unit_of_a_bit_fails():
    with pytest.raises(ValueError, match="bit 1"):
        extraction.reduce(BANK, probe_bits=[1])


@pytest.mark.parametrize("text", [
    "",                                                      # nothing
    SWITCH.replace(".ends t", ""),                           # no .ends
    SWITCH.replace("Cw2 a vss 3e-15", "Cw2 a vss three"),    # a value that is no number
    SWITCH.replace("Cw2 a vss 3e-15", "+ w=3"),              # a continuation line
    SWITCH.replace("X0 a g c vss", "X0 a g vss"),            # a transistor with three nodes
])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        extraction.reduce(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])

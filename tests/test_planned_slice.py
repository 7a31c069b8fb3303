import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import make_planned_slice as planned  # noqa: E402

TWO_LEVELS = """\
.subckt top a n1 vss
xleaf a n1 vss leaf
r1 a n1 1k
.ends top

.subckt leaf a n1 vss
c1 n1 vss 1f
r1 a n1
+ 2k
.ends leaf
"""

# STAND-INS FOR THE KIT'S DEVICES
# Every terminal reaches the body through a resistor, so the operating point has no floating node.
STUBS = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
rd d b 1meg
rg g b 1meg
rs s b 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
rd d b 1meg
rg g b 1meg
rs s b 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c1 top bottom 2f
r1 top bottom 1g
.ends
"""


def block(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end]


def test_capacitor_lands_in_its_subcircuit():
    estimates = {("leaf", "n1"): ("test", [(2.0, "rows"), (10.0, "m2_line")])}
    out = planned.planned({"two.spice": TWO_LEVELS}, estimates)["two.spice"]
    leaf = [line for line in block(out, "leaf") if line.startswith("cw_")]
    assert leaf == ["cw_n1 n1 vss 4.13f $ floorplan estimate: test"]
    assert not any(line.startswith("cw_") for line in block(out, "top"))


def test_parts_add_up():
    unit = planned.STRAP_UM * planned.PER_UM["m4_mim"] + planned.STACK_FF
    parts = [(1.0, "rows"), (2, "units"), (1, "stacks"), (4.0, "m4_rows")]
    assert planned.estimate(parts) == pytest.approx(1.0 + 2 * unit + planned.STACK_FF + 4.0 * 0.133)
    assert 0.55 < unit < 0.7


@pytest.mark.parametrize("key, missing", [
    (("top", "n2"), "n2"),          # net not in its subcircuit
    (("leaf", "xleaf"), "xleaf"),   # an instance name is no net
    (("nowhere", "n1"), "nowhere"),
])
def test_missing_net_or_subcircuit_fails(key, missing):
    with pytest.raises(ValueError, match=missing):
        planned.planned({"two.spice": TWO_LEVELS}, {key: ("test", [(1.0, "rows")])})


def test_subcircuit_without_vss_fails():
    text = ".subckt pre a b\nr1 a b 1k\n.ends pre\n"
    with pytest.raises(ValueError, match="vss"):
        planned.planned({"pre.spice": text}, {("pre", "a"): ("test", [(1.0, "rows")])})


def test_garbled_netlist_fails():
    with pytest.raises(ValueError, match="no .ends"):
        planned.subcircuits(".subckt leaf a vss\nr1 a vss 1k\n")
    with pytest.raises(ValueError, match="without .subckt"):
        planned.subcircuits("r1 a vss 1k\n.ends\n")


def test_existing_capacitor_name_fails():
    text = TWO_LEVELS.replace("c1 n1 vss 1f", "cw_n1 n1 vss 1f")
    with pytest.raises(ValueError, match="already has cw_n1"):
        planned.planned({"two.spice": text}, {("leaf", "n1"): ("test", [(1.0, "rows")])})


def test_missing_source_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "spice" / "make_planned_slice.py"),
                             "--source", str(tmp_path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def instance_paths(column_slice):
    """Instance path of every subcircuit in the slice, as ngspice names it."""
    paths = {"column_slice": "xslice"}
    for line in column_slice.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            paths.setdefault(plain[-1], f"xslice.{words[0]}")
    return paths


def test_planned_slice_reads_back_in_ngspice(tmp_path):
    out = tmp_path / "planned"
    subprocess.run([sys.executable, str(ROOT / "spice" / "make_planned_slice.py"), "--out", str(out)],
                   check=True, capture_output=True)
    names = planned.slice_files(planned.CONFIG)
    added = sum(line.startswith("cw_") for name in names for line in (out / name).read_text().splitlines())
    assert added == len(planned.ESTIMATES)
    paths = instance_paths((out / "column_slice.spice").read_text())
    probes = {f"@c.{paths[subcircuit]}.cw_{net}[capacitance]": round(planned.estimate(parts), 2)
              for (subcircuit, net), (_, parts) in planned.ESTIMATES.items()}
    (tmp_path / "stubs.spice").write_text(STUBS)
    includes = "\n".join(f".include {out / name}" for name in names)
    prints = "\n".join(f"print {probe}" for probe in probes)
    deck = tmp_path / "parse.sp"
    deck.write_text(f"""planned slice parse check
.include {tmp_path / 'stubs.spice'}
{includes}
vsup vddp 0 1.8
xslice bl blb pcb eqb sae qen qrst wen wlen d t0 t1 t2 t3 calh dec q vddp 0 column_slice
.control
op
{prints}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    read = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in probes:
            read[name.strip()] = float(value) * 1e15
    assert read.keys() == probes.keys(), log
    for probe, value in probes.items():
        assert read[probe] == pytest.approx(value, abs=0.006), probe


def test_rebalanced_sets_every_fixed_unit():
    text = (".subckt column_slice sn snb vss\n"
            "xfix_snb_0 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6 $ note\n"
            "xfix_snb_1 snb vss sky130_fd_pr__cap_mim_m3_1 w=1.12 l=1.6\n"
            "xkeep sn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends column_slice\n")
    lines = planned.rebalanced(text).splitlines()
    size = planned.BALANCE_UNIT[1]
    assert lines[1] == f"xfix_snb_0 snb vss sky130_fd_pr__cap_mim_m3_1 {size}"
    assert lines[2] == f"xfix_snb_1 snb vss sky130_fd_pr__cap_mim_m3_1 {size}"
    assert lines[3] == "xkeep sn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1"


def test_rebalanced_without_fixed_units_fails():
    with pytest.raises(ValueError):
        planned.rebalanced(".subckt column_slice sn snb vss\n.ends column_slice\n")


def test_rebalanced_refuses_a_fixed_unit_that_is_no_mim():
    with pytest.raises(ValueError):
        planned.rebalanced("xfix_snb_0 snb vss sky130_fd_pr__pfet_01v8 w=1 l=1\n")

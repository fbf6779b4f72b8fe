import pytest

from sagprim.netlist import NetlistError, read_subckt


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_xschem_top_cell(tmp_path):
    path = write(tmp_path, """** sch_path: cell.sch
**.subckt cell A B
*.ipin A
XM1 A B B B sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
MN2 A B B B sg13_lv_nmos w=16u l=0.5u ng=8 m=1
**.ends
.end
""")
    cell = read_subckt(path, "cell")
    assert cell.ports == ["A", "B"]
    first, second = cell.instances
    assert first.model == "sky130_fd_pr__nfet_01v8" and first.nets == ["A", "B", "B", "B"]
    assert first.params["w"] == 16 and first.params["m"] == 1
    assert first.params["ad"] == "int((nf+1)/2) * W/nf * 0.29"
    assert second.params["w"] == pytest.approx(16e-6)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt cell A\nXM1 A A A A nfet W=1\n", "no .ends"),
    (".subckt cell A\nR1 A 0 1k\n.ends\n", "unexpected line"),
    (".subckt cell A\nXM1 A\n.ends\n", "too short"),
    ("+ W=1\n", "continuation"),
])
def test_bad_netlists(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        read_subckt(write(tmp_path, text), "cell")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        read_subckt(tmp_path / "absent.spice", "cell")

import pytest

from sagprim.netlist import NetlistError, parse_value, read_cards, read_subckt, subckt_ports, subckt_span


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


# VALUES
@pytest.mark.parametrize("text, value", [
    ("1meg", 1e6), ("1MEG", 1e6), ("1Meg", 1e6), ("2mil", 50.8e-6), ("2MIL", 50.8e-6),
    ("3m", 3e-3), ("3M", 3e-3), ("1g", 1e9), ("1G", 1e9), ("1t", 1e12), ("1T", 1e12),
    ("5f", 5e-15), ("5F", 5e-15), ("5p", 5e-12), ("5P", 5e-12), ("5n", 5e-9), ("5N", 5e-9),
    ("5u", 5e-6), ("5U", 5e-6), ("10k", 1e4), ("10K", 1e4), ("7", 7.0),
])
def test_every_suffix(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("-1.5u", -1.5e-6), ("+2k", 2e3), ("1e-3", 1e-3), ("1E3", 1e3), ("2.5e+3", 2.5e3), (".5u", 0.5e-6),
    ("-.5", -0.5), ("1.", 1.0), ("-2e-2meg", -2e4), ("3.3e1mil", 33 * 25.4e-6),
])
def test_signs_and_exponents(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "1e", "u1", "1x", "--1", ".", "1 k", "'1u'", "1megs"])
def test_garbled_value_fails(text):
    with pytest.raises(NetlistError, match="is not a number") as error:
        parse_value(text)
    assert repr(text) in str(error.value)


# CARDS
def test_card_word_spans():
    text = """XS3 PHI1 G9A ad='1 + 2'
* between the card and its continuation
  +  G9 VDD
+VSS switchpair_s3
R1 A B 1k
"""
    lines = text.splitlines()
    first, second = read_cards(text)
    assert (first.first, first.last, second.first, second.last) == (0, 3, 4, 4)
    assert [word.text for word in first.words] == ["XS3", "PHI1", "G9A", "ad='1 + 2'", "G9", "VDD", "VSS",
                                                   "switchpair_s3"]
    assert [(word.line, word.start, word.end) for word in first.words[3:6]] == [(0, 13, 23), (2, 5, 7), (2, 8, 11)]
    for word in first.words + second.words:
        assert lines[word.line][word.start:word.end] == word.text
    assert [word.text for word in first.positional] == ["PHI1", "G9A", "G9", "VDD", "VSS", "switchpair_s3"]
    assert [word.text for word in first.parameters] == ["ad='1 + 2'"]


def test_rewriting_one_word():
    text = "XS2 PHI1 CS2\n+ D VDD VSS switchpair_s2\n"
    lines = text.splitlines()
    word = read_cards(text)[0].positional[2]
    lines[word.line] = lines[word.line][:word.start] + "PROBE_D" + lines[word.line][word.end:]
    assert lines == ["XS2 PHI1 CS2", "+ PROBE_D VDD VSS switchpair_s2"]


def test_xschem_top_cell_cards():
    text = "** sch_path: cell.sch\n**.subckt cell A B\n*.ipin A\nXM1 A B nfet\n**.ends\n.end\n"
    cards = read_cards(text)
    assert [card.head for card in cards] == [".subckt", "xm1", ".ends", ".end"]
    assert [card.commented for card in cards] == [True, False, True, False]
    assert cards[0].words[0].start == 2 and cards[2].words[0].start == 2
    assert subckt_span(cards, "cell") == (1, 4)
    assert subckt_ports(cards, "CELL") == ["A", "B"]


def test_open_quote_fails():
    with pytest.raises(NetlistError, match="line 2: quote left open"):
        read_cards("XM1 A B nfet\n+ ad='1 + 2\n")


# SUBCIRCUITS
def test_subckt_span_and_ports():
    text = ".subckt other X\n.ends\n.subckt cell A\n+ B W=1\nXM1 A B nfet\n.ends cell\n"
    cards = read_cards(text)
    assert subckt_span(cards, "cell") == (2, 5)
    assert subckt_ports(cards, "cell") == ["A", "B"]
    assert subckt_ports(cards, "other") == ["X"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A\n.ends\n", "no .subckt cell in the netlist"),
    (".subckt cell A\n.ends\n.SUBCKT Cell A\n.ends\n", "2 .subckt cell in the netlist"),
    (".subckt cell A\nXM1 A A A A nfet\n", ".subckt cell has no .ends"),
    (".subckt cell A\n.subckt other B\n.ends\n", ".subckt cell has no .ends"),
])
def test_bad_subckt_span(text, message):
    with pytest.raises(NetlistError, match=message):
        subckt_span(read_cards(text), "cell")
    with pytest.raises(NetlistError, match=message):
        subckt_ports(read_cards(text), "cell")


def test_subckt_named_twice_fails_to_read(tmp_path):
    path = write(tmp_path, ".subckt cell A\nXM1 A A A A nfet W=1\n.ends\n.subckt cell A\n.ends\n")
    with pytest.raises(NetlistError, match="2 .subckt cell"):
        read_subckt(path, "cell")


@pytest.mark.parametrize("value", ["wide", "1x", ""])
def test_unquoted_parameter_that_is_no_number_fails(tmp_path, value):
    path = write(tmp_path, f".subckt cell A\nXM1 A A A A nfet L=1\n+ W={value}\n.ends\n")
    with pytest.raises(NetlistError, match=f"XM1 parameter W: {value!r} is not a number"):
        read_subckt(path, "cell")


def test_quoted_parameters_are_text(tmp_path):
    path = write(tmp_path, """.subckt cell A\nXM1 A A A A nfet W="2 * L" L='1u' nf=2\n.ends\n""")
    assert read_subckt(path, "cell").instances[0].params == {"w": "2 * L", "l": "1u", "nf": 2}

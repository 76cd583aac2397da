import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "dwa_cosim.cir"
LIBRARY = ROOT / "build" / "dwa" / "dwa.so"

# WORDS AND CONTROL OF THE DECK
PERIOD_NS = 325.52
STROBE_NS = 130
STAGGER_NS = 0.2
P1_FALL_NS = 150
INSTANTS_NS = (140, 160, 300, 317)
WORDS = [0b00000111, 0b10101101, 0b11111111, 0b01111111, 0b00000000, 0b00111111,
         0b00001111, 0b00000011, 0b00011111, 0b00000111, 0b00000001]
DISABLED = {7, 8}
RESET_BEFORE = {0, 10}
CLEARED = (0, [0] * 8)


def registered_outputs():
    """Code and selection that the registers take at the p1 fall of every cycle."""
    pointer = 0
    result = []
    for cycle, word in enumerate(WORDS):
        if cycle in RESET_BEFORE:
            pointer = 0
        count = bin(word).count("1")
        selection = [0] * 8
        for j in range(count):
            selection[(pointer + j) % 8] = 1
        result.append((count, selection))
        pointer = 0 if cycle in DISABLED else (pointer + count) % 8
    return result


def expected_outputs(cycle, instant):
    """Outputs at an instant of a cycle: before the p1 fall the previous cycle's registers
    still hold, or the cleared ones when rst_n was pulsed earlier in the cycle."""
    registers = registered_outputs()
    if instant > P1_FALL_NS:
        return registers[cycle]
    if cycle in RESET_BEFORE:
        return CLEARED
    return registers[cycle - 1]


def expand(text):
    """Inline $ROOT includes and replace $ROOT, as the signoff deck reader does."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(expand(Path(match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def run_deck(tmp_path, vdd):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, build it with 'make dwa_cosim'"
    deck = expand(DECK.read_text()).replace(".param vdd=1.2", f".param vdd={vdd}")
    path = tmp_path / "dwa_cosim.cir"
    path.write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Cannot open" not in output and "failed to load" not in output, output
    return output


def parse_cycles(output):
    """{(cycle, instant): (sel7..sel0 levels, code3..code0 levels)} from the deck's echo lines."""
    cycles = {}
    for line in output.splitlines():
        fields = line.split()
        if (len(fields) == 18 and fields[0] == "cycle" and fields[2] == "sel"
                and fields[11] == "code" and fields[16] == "at"):
            key = int(fields[1]), round(float(fields[17]) * 1e9)
            cycles[key] = [float(x) for x in fields[3:11]], [float(x) for x in fields[12:16]]
    return cycles


# TESTS
@pytest.mark.parametrize("vdd", [1.2, 1.08, 1.32])
def test_selection_and_code_follow_pointer(tmp_path, vdd):
    cycles = parse_cycles(run_deck(tmp_path, vdd))
    assert sorted(cycles) == [(n, t) for n in range(len(WORDS)) for t in INSTANTS_NS]

    for (cycle, instant), (sel_levels, code_levels) in sorted(cycles.items()):
        count, selection = expected_outputs(cycle, instant)
        for level in sel_levels + code_levels:
            assert min(abs(level), abs(level - vdd)) < 1e-3, (cycle, instant, level)
        sel_bits = [round(level / vdd) for level in reversed(sel_levels)]
        code_value = int("".join(str(round(level / vdd)) for level in code_levels), 2)
        assert sel_bits == selection, (cycle, instant, sel_bits, selection)
        assert code_value == count, (cycle, instant, code_value, count)


def test_reference_wraps_pointer():
    # the deck must reach a wrap past unit 7, otherwise it proves little
    registers = registered_outputs()
    assert registers[5][1] == [1, 1, 1, 1, 1, 0, 0, 1]
    assert registers[1][1] == [0, 0, 0, 1, 1, 1, 1, 1]


def test_reference_holds_until_p1_falls():
    # at 140 ns the new word is settled, so only a combinational path would show it
    assert expected_outputs(3, 140) == registered_outputs()[2]
    assert expected_outputs(3, 160) == registered_outputs()[3]
    assert expected_outputs(10, 140) == CLEARED
    assert registered_outputs()[10] == (1, [1, 0, 0, 0, 0, 0, 0, 0])


def test_deck_staggers_comparator_bits():
    # the bits of one word must reach the logic a few hundred ps apart, the case that lost bits
    deck = DECK.read_text().replace("\n+ ", " ")
    moving = {}
    for bit, points in re.findall(r"^vd(\d) d\d 0 pwl\((.*)\)$", deck, re.MULTILINE):
        values = points.split()
        times = [float(x.rstrip("n")) for x in values[0::2]]
        levels = values[1::2]
        for k in range(1, len(times) - 1):
            if levels[k] != levels[k + 1]:
                cycle, offset = divmod(times[k], PERIOD_NS)
                assert offset == pytest.approx(STROBE_NS + STAGGER_NS * (int(bit) - 1)), (bit, times[k])
                moving.setdefault(int(cycle), set()).add(int(bit))
    assert sorted(moving) == list(range(len(WORDS)))
    assert max(len(bits) for bits in moving.values()) >= 4

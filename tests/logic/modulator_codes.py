import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from modulator import sequence  # noqa: E402

RATIOS = ((11, 4194304), (9, 15938355))
CYCLES = 4096


def read_printout(path):
    """Blocks of (modulus, code) lines, each after its 'ratio INTEGER FRACTION' line, up to 'end'."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    blocks = {}
    current = None
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise ValueError(f"{path}:{number}: text after 'end'")
        if words[0] == "ratio" and len(words) == 3:
            current = (int(words[1]), int(words[2]))
            if current in blocks:
                raise ValueError(f"{path}:{number}: ratio {current} printed twice")
            blocks[current] = []
        elif words == ["end"]:
            ended = True
        elif current is not None and len(words) == 2 and all(word.isdigit() for word in words):
            blocks[current].append((int(words[0]), int(words[1])))
        else:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
    if not ended:
        raise ValueError(f"{path}: no 'end', the bench stopped early")
    return blocks


def compare(blocks):
    problems = []
    if set(blocks) != set(RATIOS):
        problems.append(f"ratios {sorted(blocks)}, expected {sorted(RATIOS)}")
    for (integer_part, fraction), rows in sorted(blocks.items()):
        if len(rows) != CYCLES:
            problems.append(f"ratio {integer_part} {fraction}: {len(rows)} cycles, expected {CYCLES}")
            continue
        moduli, codes = sequence(integer_part, fraction, CYCLES)
        misses = [cycle for cycle, (modulus, code) in enumerate(rows)
                  if (modulus, code) != (moduli[cycle], codes[cycle])]
        if misses:
            cycle = misses[0]
            problems.append(f"ratio {integer_part} {fraction}: {len(misses)} cycles differ, first {cycle}: "
                            f"RTL {rows[cycle]}, model ({moduli[cycle]}, {codes[cycle]})")
    return problems


def main(path):
    try:
        problems = compare(read_printout(path))
    except ValueError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"modulator codes: {problem}")
    if problems:
        return 1
    print(f"modulator codes: model equals RTL over {CYCLES} cycles at {len(RATIOS)} ratios")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: modulator_codes.py PRINTOUT", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))

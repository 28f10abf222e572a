"""Self-checking Icarus bench of the stage's logic against a vector file."""

import glob
import os
import re
import subprocess
import sys
import tempfile

VECTORS = "tests/cases/logic_vectors.txt"
BENCH = "benches/logic/lonmdac_logic_tb.sv"
SOURCES = "rtl/*.sv"
DONT_CARE = -1

# name, binary digits (0 for a decimal field) and largest value
INPUTS = [("reset_n", 0, 1), ("d", 6, 63), ("back_end", 0, 255), ("test_mode", 0, 1), ("force_code", 0, 7)]
OUTPUTS = [("code", 0, 7), ("dout", 0, 1023), ("test", 0, 1), ("force", 6, 63)]
FIGURES = ["failures", "unknown_outputs"]


class LogicError(Exception):
    pass


def parse_field(word, field, number, expected):
    name, bits, largest = field
    if expected and word == "-":
        return DONT_CARE
    if bits:
        if not re.fullmatch("[01]{%d}" % bits, word):
            raise LogicError(f"line {number}: {name} must be {bits} binary digits, not {word!r}")
        return int(word, 2)
    if not re.fullmatch("[0-9]+", word) or int(word) > largest:
        raise LogicError(f"line {number}: {name} must be 0 to {largest}, not {word!r}")
    return int(word)


def parse_vectors(text):
    """Latency and rows of line number, inputs and expected outputs; any line that does not parse fails."""
    latency = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "latency":
            if latency is not None:
                raise LogicError(f"line {number}: second latency line")
            if len(words) != 2 or not re.fullmatch("[1-9][0-9]*", words[1]):
                raise LogicError(f"line {number}: unreadable latency line: {line.strip()}")
            latency = int(words[1])
            continue
        if len(words) != len(INPUTS) + len(OUTPUTS) + 1 or words[len(INPUTS)] != "|":
            raise LogicError(f"line {number}: expected {len(INPUTS)} inputs, '|' and {len(OUTPUTS)} outputs: "
                             f"{line.strip()}")
        inputs = [parse_field(word, field, number, False) for word, field in zip(words, INPUTS)]
        outputs = [parse_field(word, field, number, True)
                   for word, field in zip(words[len(INPUTS) + 1:], OUTPUTS)]
        rows.append([number] + inputs + outputs)
    if latency is None:
        raise LogicError("no latency line")
    if not rows:
        raise LogicError("no vectors")
    return latency, rows


def read_vectors(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error}")
    return parse_vectors(text)


def write_stimulus(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")


def parse_results(text, vectors):
    """The bench's two figures, once each, after it checked every vector."""
    checked = re.findall(r"^checked (\d+) vectors$", text, re.M)
    if checked != [str(vectors)]:
        raise LogicError(f"the bench did not report checking {vectors} vectors")
    figures = {}
    for name in FIGURES:
        found = re.findall(r"^%s = (\d+)$" % name, text, re.M)
        if len(found) != 1:
            raise LogicError(f"the bench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    return figures


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "logic.log"), "a") as log:
        log.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return result.stdout


def simulate(root, folder, vectors_path):
    root = os.path.abspath(root)
    latency, rows = read_vectors(vectors_path)
    stimulus = os.path.join(folder, "stimulus.txt")
    write_stimulus(stimulus, rows)

    sources = sorted(glob.glob(os.path.join(root, SOURCES)))
    if not sources:
        raise LogicError(f"no sources match {SOURCES}")
    program = os.path.join(folder, "logic.vvp")
    run(["iverilog", "-g2012", "-o", program, os.path.join(root, BENCH)] + sources, folder)
    output = run(["vvp", "-n", program, f"+stimulus={stimulus}", f"+vectors={len(rows)}", f"+latency={latency}"],
                 folder)
    return output, parse_results(output, len(rows))


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m lonmdac.logic [VECTORS]", file=sys.stderr)
        return 2
    root = os.getcwd()
    vectors_path = os.path.abspath(argv[1] if len(argv) == 2 else VECTORS)
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic")
    try:
        output, figures = simulate(root, folder, vectors_path)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("line "):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

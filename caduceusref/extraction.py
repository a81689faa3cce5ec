"""The drawn core's extracted netlist for sign-off, with selft=0 put back on every npn13G2 as the schematic has it.

signoff's extraction writes each npn13G2 without its instance parameters, so the model's self-heating
network comes back, and it stops the operating point at fast_hot. This step runs `signoff extract`
with the configuration's [vars] entry `extraction` set empty, so that Magic's own netlist is written,
adds selft=0 to each npn13G2 line that lacks it, and writes OUT, the file that the entry names.

    python3 -m caduceusref.extraction CONFIG CELL OUT
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

BIPOLAR_MODEL = "npn13g2"
SELFT = re.compile(r"(?i)\bselft\s*=\s*(\S+)")


class ExtractionError(Exception):
    pass


def _statements(lines):
    """Line numbers of each statement, a first line and its continuation lines."""
    statements = []
    for number, line in enumerate(lines):
        if line.lstrip().startswith("+") and statements:
            statements[-1].append(number)
        else:
            statements.append([number])
    return statements


def restore_selft(text):
    """The netlist with selft=0 on every npn13G2 instance, and how many it holds."""
    lines = text.splitlines()
    count = 0
    for numbers in _statements(lines):
        words = " ".join(lines[n].lstrip().lstrip("+") for n in numbers).split("$", 1)[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1].lower() != BIPOLAR_MODEL:
            continue
        count += 1
        found = [SELFT.search(lines[n]) for n in numbers]
        values = [match[1] for match in found if match]
        if values:
            if any(float(value) != 0 for value in values):
                raise ExtractionError(f"{words[0]} carries selft={values[0]}, where the schematic has selft=0")
            continue
        last = numbers[-1]
        body, comment = (lines[last].split("$", 1) + [None])[:2]
        lines[last] = body.rstrip() + " selft=0" + ("" if comment is None else " $" + comment)
    if count == 0:
        raise ExtractionError("the netlist holds no npn13G2, so it is not the core that was drawn")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)

    signoff = shutil.which("signoff")
    if signoff is None:
        print("extraction: signoff is not installed", file=sys.stderr)
        return 2
    raw = Path("build/extracted_raw") / Path(arguments.config).stem
    command = [signoff, "extract", "-D", "extraction=", "--to", str(raw), arguments.config, arguments.cell]
    written = raw / f"{arguments.cell}.spice"
    written.unlink(missing_ok=True)
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr, end="")
        print(f"extraction: {' '.join(command[1:])} failed", file=sys.stderr)
        return 2
    try:
        text, count = restore_selft(written.read_text())
    except (OSError, ValueError, ExtractionError) as error:
        print(f"extraction: {written}: {error}", file=sys.stderr)
        return 2
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"{arguments.out}: selft=0 on {count} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

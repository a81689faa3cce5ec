"""Both trim procedures on the whole circuit, with the trimmed tc and the level trim's range.

Every reading of a run comes from one ngspice process in pipe mode, so that a mismatch sample stays the
same while the procedure chooses its codes from the readings before.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from caduceusref import blocks, spiceio, tc, trim
from caduceusref.blocks import BlockSimError
from caduceusref.spiceio import SpiceDataError

SLOPE_BITS = 7
LEVEL_BITS = 6
LEVEL_RANGE_CODES = (0, trim.LEVEL_MID, trim.LEVEL_CODES - 1)

# VREF(85 C) - VREF(27 C) of a part whose box is centred, the residual bow of the corrected curve at tt
# (-93 uV and -90 uV from the box-centred sweeps at slope codes 64 and 70); with no bow term the trim
# leaves VREF(85 C) = VREF(27 C), which tilts the box by about a slope code
BOW_V = -90e-6

# grid of the trimmed tc, 22 points from -20 C to 85 C
SWEEP_STEP_C = 5.0

# steps of the sweep that takes a reading away from the corner's temperature
READ_STEP_C = 5.0

# bounds on one command's output, far above the settling transient's
LINES_PER_COMMAND = 200000

# marks of a pipe-mode command that did not run, beside those of a batch run
PIPE_FAILURE_MARKS = blocks.FAILURE_MARKS + (
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE | re.MULTILINE),
)


# nets of benches/settle.inc that follow a code bit, with their guesses' parameters, by family; the slope
# families start with s and the level families with l
CODE_NETS = {
    "s": (lambda bit: f"xdut.s{bit}", lambda bit: f"ns_s{bit}"),
    "sb": (lambda bit: f"xdut.s{bit}b", lambda bit: f"ns_s{bit}b"),
    "s_in_b": (lambda bit: f"xdut.xshift.xls_s{bit}.in_b", lambda bit: f"ns_shift_ls_s{bit}_in_b"),
    "l": (lambda bit: f"xdut.l{bit}", lambda bit: f"ns_l{bit}"),
    "lb": (lambda bit: f"xdut.l{bit}b", lambda bit: f"ns_l{bit}b"),
    "l_in_b": (lambda bit: f"xdut.xshift.xls_l{bit}.in_b", lambda bit: f"ns_shift_ls_l{bit}_in_b"),
}

# the one bit of each code that is set at mid code
MID_SET_BITS = {"s": SLOPE_BITS - 1, "l": LEVEL_BITS - 1}

VALUE = re.compile(r"^(v\(\S+\)) = (\S+)\s*$", re.MULTILINE)


def deck_body(context):
    root = blocks.ROOT
    slope_pins = " ".join(f"slope{bit}" for bit in range(SLOPE_BITS - 1, -1, -1))
    level_pins = " ".join(f"level{bit}" for bit in range(LEVEL_BITS - 1, -1, -1))
    lines = [
        f"vsupply vdd_src 0 dc {context.vdd:g} pwl(0 0 10u {context.vdd:g})",
        "rsupply vdd_src vdd 1",
        "vrange range_src 0 0",
        "rrange range_src range 1k",
        f".include {root}/benches/trim_code.inc",
        f"xdut vdd 0 range vref vddd {slope_pins} {level_pins} caduceusref",
        "cload vref 0 100p",
        f".include {root}/benches/settle.inc",
        ".control",
        f".include {root}/benches/settle_control.inc",
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
    ]
    return "\n".join(lines)


class Tester:
    """ngspice in pipe mode on the trim deck: codes are written by alterparam and reset."""

    def __init__(self, context, name="trim"):
        self.context = context
        self.deck = context.folder / f"{name}.sp"
        self.log_path = context.folder / f"{name}.log"
        self.readings = {}
        self.codes = (trim.SLOPE_MID, trim.LEVEL_MID)
        self.count = 0

        parts = [f"caduceusref trim bench: both trim procedures at {context.corner}",
                 f".include {context.header}", f".include {context.netlist}", blocks.top_level_text(),
                 deck_body(context), ".end"]
        self.deck.write_text("\n".join(parts) + "\n")
        self.log_path.write_text("")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=context.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

        # the deck's own control lines settle the circuit at mid code
        self.command([])
        self.learn_code_nets()

    def command(self, lines):
        """Sends the lines and returns what ngspice printed up to a mark echoed after them."""
        self.count += 1
        mark = f"trim_bench_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BlockSimError(f"{self.deck.name}: ngspice has stopped\n{self.tail()}") from None

        output = []
        for _ in range(LINES_PER_COMMAND):
            line = self.process.stdout.readline()
            if not line or line.strip() == mark:
                break
            output.append(line)
        else:
            raise BlockSimError(f"{self.deck.name}: more than {LINES_PER_COMMAND} lines from one command")
        text = "".join(output)
        with open(self.log_path, "a") as log:
            log.write(text)
        if not line:
            raise BlockSimError(f"{self.deck.name}: ngspice stopped before '{lines[-1] if lines else 'settling'}'"
                                f"\n{self.tail()}")
        for failure in PIPE_FAILURE_MARKS:
            found = failure.search(text)
            if found:
                raise BlockSimError(f"{self.deck.name}: '{found.group(0).strip()}' in the log\n{self.tail()}")
        return text

    def tail(self):
        return self.log_path.read_text()[-1500:] if self.log_path.is_file() else ""

    def learn_code_nets(self):
        """The settled levels of the code's latches and level-shifter inputs, with the bit set and clear.

        The operating-point guesses hold every latch at the mid code, and an operating point at another code
        from them failed and fell to the zero-current state, so each guess is moved with its bit.
        """
        nets = [net_of(bit) for family, (net_of, _) in CODE_NETS.items() for bit in (MID_SET_BITS[family[0]], 0)]
        text = self.command(["op", "print " + " ".join(f"v({net})" for net in nets)])
        values = {}
        for name, value in VALUE.findall(text):
            values[name] = spiceio.parse_number(value, self.deck.name)
        self.levels = {}
        for family, (net_of, parameter_of) in CODE_NETS.items():
            try:
                self.levels[family] = (values[f"v({net_of(MID_SET_BITS[family[0]])})"], values[f"v({net_of(0)})"])
            except KeyError as error:
                raise BlockSimError(f"{self.deck.name}: {error.args[0]} was not printed") from None

    def write_codes(self, slope_code, level_code):
        slope_code = trim.check_code("slope", slope_code, trim.SLOPE_CODES)
        level_code = trim.check_code("level", level_code, trim.LEVEL_CODES)
        if (slope_code, level_code) != self.codes:
            lines = [f"alterparam slope_code={slope_code}", f"alterparam level_code={level_code}"]
            codes = {"s": (slope_code, SLOPE_BITS), "l": (level_code, LEVEL_BITS)}
            for family, (net_of, parameter_of) in CODE_NETS.items():
                code, bits = codes[family[0]]
                when_set, when_clear = self.levels[family]
                for bit in range(bits):
                    lines.append(f"alterparam {parameter_of(bit)}={when_set if code >> bit & 1 else when_clear:.9g}")
            self.command(lines + ["reset"])
            self.codes = (slope_code, level_code)

    def read(self, slope_code, level_code, temp_c):
        """VREF at the codes and temperature; a repeated reading is the same operating point, so it is kept.

        An operating point solved afresh 58 C from the settled one fell into source stepping and a transient
        operating point that ran for minutes, so the temperature is reached by a sweep from the corner's own.
        """
        key = (slope_code, level_code, float(temp_c))
        if key not in self.readings:
            self.write_codes(slope_code, level_code)
            start = self.context.temp
            steps = max(1, math.ceil(abs(temp_c - start) / READ_STEP_C))
            step = (temp_c - start) / steps if temp_c != start else 1.0
            path = self.context.folder / "reading.txt"
            path.unlink(missing_ok=True)
            self.command([f"dc temp {start:.9g} {temp_c:.9g} {step:.9g}", "wrdata reading.txt v(vref)"])
            temperature, vref = tc.read_sweep(path)
            if abs(temperature[-1] - temp_c) > 1e-6:
                raise BlockSimError(f"{path}: the sweep ends at {temperature[-1]:g} C, not {temp_c:g} C")
            self.readings[key] = float(vref[-1])
        return self.readings[key]

    def sweep(self, slope_code, level_code, name):
        """The box tc over -20 C to 85 C at the codes, from NAME_up.txt and NAME_down.txt.

        An operating point solved afresh at -20 C from the guesses at 27 C ran for over 15 minutes, so each
        leg starts on the grid point nearest the corner's temperature and continues from point to point.
        """
        self.write_codes(slope_code, level_code)
        start = SWEEP_STEP_C * round(min(max(self.context.temp, tc.COLD_C), tc.HOT_C) / SWEEP_STEP_C)
        temperature, vref = [], []
        for leg, end, step in (("down", tc.COLD_C, -SWEEP_STEP_C), ("up", tc.HOT_C, SWEEP_STEP_C)):
            if start == end:
                continue
            path = self.context.folder / f"{name}_{leg}.txt"
            path.unlink(missing_ok=True)
            self.command([f"dc temp {start:g} {end:g} {step:g}", f"wrdata {path.name} v(vref)"])
            points, values = tc.read_sweep(path)
            if abs(points[-1] - end) > 1e-6:
                raise BlockSimError(f"{path}: the sweep ends at {points[-1]:g} C, not {end:g} C")
            temperature.append(points)
            vref.append(values)
        temperature, vref = np.concatenate(temperature), np.concatenate(vref)
        order = np.argsort(temperature)
        temperature, vref = temperature[order], vref[order]
        keep = np.concatenate(([True], np.diff(temperature) > 1e-6))
        for t, v in zip(temperature, vref):
            trim.check_reading(v, f"of the sweep at slope {slope_code}, level {level_code}, {t:g} C")
        return tc.box_tc(temperature[keep], vref[keep]).tc_ppm

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.stdout.read()
        return self.process.wait()


def error_pct(vref_v):
    return (vref_v / trim.TARGET_V - 1) * 100


def main():
    context = blocks.context_from_environment()

    # the header's vddd is the corner's, which sign-off also sets in SIGNOFF_VDDD
    if not os.environ.get("SIGNOFF_VDDD"):
        raise BlockSimError("not set: SIGNOFF_VDDD")

    tester = Tester(context)
    try:
        one = trim.one_temperature(tester.read)
        print(f"one_temp_slope_code = {one.slope_code}")
        print(f"one_temp_error_pct = {error_pct(one.read_back.vref_v):.6g}")
        low, high = one.readings
        print(f"slope_step_mv = {(high.vref_v - low.vref_v) / (high.slope_code - low.slope_code) * 1e3:.6g}")

        # the margin is printed before the two-temperature trim, which refuses a code outside the range
        found = trim.zero_slope(tester.read, bow_v=BOW_V)
        print(f"zero_slope_margin_codes = {found.margin_codes:.6g}")
        two = trim.two_temperatures(tester.read, bow_v=BOW_V)
        print(f"two_temp_slope_code = {two.slope_code}")
        print(f"two_temp_level_code = {two.level_code}")
        print(f"two_temp_error_pct = {error_pct(two.read_back.vref_v):.6g}")

        # level trim's range at mid slope
        levels = {code: tester.read(trim.SLOPE_MID, code, trim.TRIM_C) for code in LEVEL_RANGE_CODES}
        for code, vref in levels.items():
            trim.check_reading(vref, f"at level {code}")
        print(f"level_low_mv = {(levels[0] - levels[trim.LEVEL_MID]) * 1e3:.6g}")
        print(f"level_high_mv = {(levels[trim.LEVEL_CODES - 1] - levels[trim.LEVEL_MID]) * 1e3:.6g}")

        print(f"one_temp_tc_ppm = {tester.sweep(one.slope_code, one.level_code, 'sweep_one_temp'):.6g}")
        print(f"two_temp_tc_ppm = {tester.sweep(two.slope_code, two.level_code, 'sweep_two_temp'):.6g}")

        with open(context.folder / "trim_readings.txt", "w") as readings:
            for (slope_code, level_code, temp_c), vref in sorted(tester.readings.items()):
                readings.write(f"slope {slope_code} level {level_code} temp {temp_c:g} vref {vref:.9g}\n")
    finally:
        code = tester.close()
    if code != 0:
        raise BlockSimError(f"{tester.deck.name}: ngspice exited with {code}")


if __name__ == "__main__":
    try:
        main()
    except (BlockSimError, SpiceDataError, trim.TrimError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

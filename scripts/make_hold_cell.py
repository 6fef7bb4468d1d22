#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_hold_cell.py   bit cell variant with noise sources at the gates
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

SOURCE_NAME = "bsram_bitcell"
VARIANT_NAME = "bsram_bitcell_hold"
NOISE_PORT = "vn"

# device name: (drain, gate, node that replaces the gate)
CROSS_COUPLED = {
    "xpu_q": ("q", "qb", "qb_gate"),
    "xpd_q": ("q", "qb", "qb_gate"),
    "xpu_qb": ("qb", "q", "q_gate"),
    "xpd_qb": ("qb", "q", "q_gate"),
}


class CellError(Exception):
    pass


def logical_lines(text):
    """Join '+' continuations and drop comments and blank lines."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CellError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        if "$" in stripped or ";" in stripped:
            stripped = stripped.split("$")[0].split(";")[0].strip()
        lines.append((number, stripped))
    return lines


def find_subckt(lines, name):
    start = None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise CellError(f"line {number}: .subckt without a name")
            if words[1].lower() == name:
                if start is not None:
                    raise CellError(f"line {number}: {name} defined twice")
                start = index
    if start is None:
        raise CellError(f"no .subckt {name}")
    for index in range(start + 1, len(lines)):
        words = lines[index][1].split()
        if words[0].lower() == ".subckt":
            raise CellError(f"line {lines[index][0]}: nested .subckt in {name}")
        if words[0].lower() == ".ends":
            return lines[start][1].split()[2:], lines[start + 1:index]
    raise CellError(f"{name} has no .ends")


def check_device(number, words):
    if len(words) < 6:
        raise CellError(f"line {number}: {words[0]} has too few fields")
    if "=" in "".join(words[1:6]):
        raise CellError(f"line {number}: {words[0]} needs four nodes and a model")
    if not words[5].lower().startswith("sky130_fd_pr__"):
        raise CellError(f"line {number}: {words[0]} is not a kit device ({words[5]})")
    sizes = [word for word in words[6:] if "=" in word]
    if len(sizes) != len(words) - 6:
        raise CellError(f"line {number}: {words[0]} has a parameter without a value")
    named = {word.split("=")[0].lower() for word in sizes}
    for required in ("w", "l", "nf", "ad", "as", "pd", "ps"):
        if required not in named:
            raise CellError(f"line {number}: {words[0]} has no {required}")


def rewrite_device(number, line, drain, gate, new_gate):
    words = line.split()
    check_device(number, words)
    if words[1].lower() != drain or words[2].lower() != gate:
        raise CellError(
            f"line {number}: {words[0]} has drain {words[1]} and gate {words[2]}, "
            f"expected {drain} and {gate}")
    words[2] = new_gate
    return " ".join(words)


def make_variant(text, source_label="cells/bsram_bitcell.sp"):
    lines = logical_lines(text)
    ports, body = find_subckt(lines, SOURCE_NAME)
    lowered = [port.lower() for port in ports]
    if NOISE_PORT in lowered:
        raise CellError(f"{SOURCE_NAME} already has a port {NOISE_PORT}")
    if "vss" not in lowered:
        raise CellError(f"{SOURCE_NAME} has no port vss")

    # internal names used by the variant must be free
    used = set(lowered)
    for _, line in body:
        words = line.split()
        used.update(word.lower() for word in words[1:5] if "=" not in word)
    for taken in ("q_gate", "qb_gate"):
        if taken in used:
            raise CellError(f"{SOURCE_NAME} already uses node {taken}")

    devices = []
    seen = set()
    for number, line in body:
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            raise CellError(f"line {number}: unexpected {words[0]} inside {SOURCE_NAME}")
        if name in CROSS_COUPLED:
            if name in seen:
                raise CellError(f"line {number}: {words[0]} appears twice")
            seen.add(name)
            devices.append(rewrite_device(number, line, *CROSS_COUPLED[name]))
        elif name.startswith("x"):
            check_device(number, words)
            devices.append(line)
        else:
            raise CellError(f"line {number}: cannot copy element {words[0]}")
    missing = sorted(set(CROSS_COUPLED) - seen)
    if missing:
        raise CellError(f"{SOURCE_NAME} lacks {', '.join(missing)}")

    rule = "* " + "-" * 70
    out = [
        rule,
        f"* {VARIANT_NAME}.sp   generated hold-margin variant of {SOURCE_NAME}",
        rule,
        f"* Generated by scripts/make_hold_cell.py from {source_label}. Edit that cell.",
        "",
        f".subckt {VARIANT_NAME} {' '.join(ports)} {NOISE_PORT}",
        "",
        "* noise sources, q_gate = q + vn and qb_gate = qb - vn",
        f"Enoise_q  q_gate  q  {NOISE_PORT} vss 1",
        f"Enoise_qb qb_gate qb vss {NOISE_PORT} 1",
        "",
        "* devices copied from the cell",
    ]
    out.extend(devices)
    out.extend(["", f".ends {VARIANT_NAME}", ""])
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        variant = make_variant(text, str(args.source))
    except (OSError, CellError) as error:
        print(f"make_hold_cell: {args.source}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(variant)
    return 0


if __name__ == "__main__":
    sys.exit(main())

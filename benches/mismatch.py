"""Random threshold mismatch written into a copy of a netlist as BSIM-CMG delvtrand."""

import hashlib
import math
import re
from statistics import NormalDist

# threshold sigma of a one-fin device; a device of n fins has SIGMA_ONE_FIN / sqrt(n)
SIGMA_ONE_FIN = 0.020

UNIT_NORMAL = NormalDist()


class MismatchError(Exception):
    pass


def split_comment(line):
    """Code and inline comment (from ' $ ' on) of one netlist line."""
    index = line.find(" $ ")
    if index < 0:
        return line.rstrip(), ""
    return line[:index].rstrip(), line[index:].rstrip()


def join_continuations(text):
    """Lines of a netlist with the continuations of .subckt and instance lines joined.

    A continuation of a device line fails, since its nfin and delvtrand could sit on
    either line.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        code, comment = split_comment(raw)
        stripped = code.strip()
        if not stripped.startswith("+"):
            lines.append(raw)
            continue
        previous = split_comment(lines[-1])[0].strip() if lines else ""
        word = previous.split()[0].lower() if previous else ""
        if not (word == ".subckt" or word[:1] == "x"):
            raise MismatchError(f"line {number}: a continuation line is supported only "
                                f"after a .subckt or instance line")
        head, head_comment = split_comment(lines[-1])
        lines[-1] = f"{head} {stripped[1:].strip()}{head_comment}{comment}"
    return lines


def parse(text):
    """Subcircuits of a netlist: name -> (header line, body lines), in the file's order.

    Lines outside any subcircuit are kept only if they are blank or comments; a device
    or instance there, a nested or unclosed subcircuit or an include fails, since the copy
    could not give its devices their own values. A continuation line is joined to the
    .subckt or instance line right above it; one anywhere else fails.
    """
    if not text or not text.strip():
        raise MismatchError("empty netlist")
    cells = {}
    current = None
    for number, raw in enumerate(join_continuations(text), start=1):
        code, _ = split_comment(raw)
        stripped = code.strip()
        if not stripped or stripped.startswith("*"):
            if current is not None:
                cells[current][1].append(raw)
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise MismatchError(f"line {number}: .subckt inside {current}")
            fields = stripped.split()
            if len(fields) < 2:
                raise MismatchError(f"line {number}: .subckt with no name")
            current = fields[1].lower()
            if current in cells:
                raise MismatchError(f"line {number}: {current} defined twice")
            cells[current] = (raw, [])
        elif word == ".ends":
            if current is None:
                raise MismatchError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif word.startswith((".include", ".inc", ".lib")):
            raise MismatchError(f"line {number}: {word} hides devices from the writer")
        elif current is not None:
            cells[current][1].append(raw)
        elif word[0] in "nx":
            raise MismatchError(f"line {number}: {stripped.split()[0]} outside a subcircuit")
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    if not cells:
        raise MismatchError("no subcircuit in the netlist")
    return cells


def instance_cell(code):
    """Field index and subcircuit name of an X line: the last field before the parameters."""
    fields = code.split()
    count = 1
    while count < len(fields) and fields[count].lower() != "params:" and "=" not in fields[count]:
        count += 1
    if count < 3:
        raise MismatchError(f"cannot read the instance line '{code.strip()}'")
    return count - 1, fields[count - 1].lower()


def parameters(fields):
    """name=value pairs among the fields of a .subckt or instance line, names in lower case."""
    pairs = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            pairs[name.strip().lower()] = value.strip()
    return pairs


def device_fins(code, known=None):
    """nfin of a device line, which must be a positive integer.

    nfin={name} takes the subcircuit parameter's value from known.
    """
    if re.search(r"\bdelvtrand\s*=", code, re.IGNORECASE):
        raise MismatchError(f"'{code.strip()}' already has delvtrand")
    found = re.findall(r"\bnfin\s*=\s*(\S+)", code, re.IGNORECASE)
    if len(found) != 1:
        raise MismatchError(f"'{code.strip()}' has no single nfin")
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", found[0])
    if braced and known and braced.group(1).lower() in known:
        found = [known[braced.group(1).lower()]]
    try:
        fins = int(found[0])
    except ValueError as error:
        raise MismatchError(f"'{code.strip()}': nfin={found[0]} is not an integer") from error
    if fins < 1:
        raise MismatchError(f"'{code.strip()}': nfin={fins}")
    return fins


def draw(seed, path, sigma):
    """Gaussian value of one device, keyed on the seed and the device's path.

    The first 53 bits of SHA-256 of "seed/path" give a uniform number, and its normal
    quantile scaled by sigma is the value, so a device added or moved anywhere else in the
    netlist leaves every other draw as it was.
    """
    digest = hashlib.sha256(f"{seed}/{path}".encode()).digest()
    uniform = ((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2 ** 53
    return sigma * UNIT_NORMAL.inv_cdf(uniform)


def write(text, seed, tops, keep=None):
    """Copy of the tops and everything under them, each device with its own delvtrand.

    Every instance of a subcircuit below a top gets a renamed copy of its own, so that
    no two physical devices share a line. Each device's value is draw(seed, path, sigma)
    with sigma SIGMA_ONE_FIN/sqrt(nfin) and path its instance path in lower case
    ("charge_pump.xcmp_hi.nn_inp"). keep, if given, is a test on that path, and a device
    it rejects gets 0.

    Returns (netlist text, {device path: value in volts}).
    """
    cells = parse(text)
    if not tops:
        raise MismatchError("no top cell named")
    values = {}
    blocks = []
    taken = set(cells)

    def emit(cell, name, path, stack, given=None):
        if cell not in cells:
            raise MismatchError(f"subcircuit {cell} is not in the netlist")
        if cell in stack:
            raise MismatchError(f"subcircuit {cell} instantiates itself")
        header, body = cells[cell]
        header_fields = split_comment(header)[0].split()
        known = parameters(header_fields[2:])
        known.update(given or {})
        lines = [" ".join([header_fields[0], name] + header_fields[2:])]
        for raw in body:
            code, comment = split_comment(raw)
            stripped = code.strip()
            if not stripped or stripped.startswith("*"):
                lines.append(raw)
                continue
            instance = stripped.split()[0].lower()
            if instance[0] == "n":
                sigma = SIGMA_ONE_FIN / math.sqrt(device_fins(code, known))
                device = ".".join(path + [instance])
                if device in values:
                    raise MismatchError(f"device {device} appears twice")
                kept = keep is None or keep(device)
                value = draw(seed, device, sigma) if kept else 0.0
                values[device] = value
                lines.append(f"{code} delvtrand={value:.6e}{comment}")
            elif instance[0] == "x":
                position, child = instance_cell(code)
                copy = f"{child}_{'_'.join(path + [instance])}"
                if copy in taken:
                    raise MismatchError(f"copy name {copy} is already a subcircuit")
                taken.add(copy)
                fields = code.split()
                fields[position] = copy
                lines.append(" ".join(fields) + comment)
                emit(child, copy, path + [instance], stack + [cell],
                     parameters(fields[position + 1:]))
            else:
                lines.append(raw)
        lines.append(f".ends {name}")
        blocks.append("\n".join(lines))

    for top in tops:
        top = top.lower()
        if top not in cells:
            raise MismatchError(f"top cell {top} is not in the netlist")
        emit(top, top, [top], [])
    if not values:
        raise MismatchError("no device found under the top cells")
    title = f"* mismatch copy, seed {seed}, written by benches/mismatch.py\n"
    return title + "\n\n".join(blocks) + "\n", values

# ----------------------------------------------------------------------------
# mismatch.py  Seeded threshold mismatch on every device
# ----------------------------------------------------------------------------
"""Give every BSIM-CMG device of every instance its own delvtrand.

A subcircuit that is instanced several times holds one device line for all of
its instances, so a value written on that line would be shared. Each instance
that reaches a device therefore gets its own copy of the subcircuit (name_mc1,
name_mc2, ...), and every device line of every copy gets one draw.
"""

import random
import re
from pathlib import Path

SEEDS = range(1, 21)
SIGMA = 0.01


class MismatchError(Exception):
    pass


class _Verbatim(str):
    """A line kept as it is, such as a command of a .control block."""


# ---------------------------------------------------------------- lines
INCLUDE = re.compile(r"(?i)^\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\b")
ENDS = re.compile(r"(?i)^\s*\.ends\b")


def _inline(text, folder, depth=0):
    """The text with every .include that defines subcircuits read in its place."""
    if depth > 8:
        raise MismatchError("includes nest deeper than eight files")
    lines = []
    for line in text.split("\n"):
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(next(group for group in found.groups() if group))
        if not path.is_absolute():
            path = Path(folder) / path
        if not path.is_file():
            raise MismatchError(f"include {path} not found")
        body = path.read_text(errors="replace")
        if re.search(r"(?im)^\s*\.subckt\b", body):
            lines.append(_inline(body, path.parent, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def _logical_lines(text):
    """Lines with their + continuations joined on."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines and lines[-1].strip() and not lines[-1].lstrip().startswith("*"):
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _split_comment(line):
    """Statement and its trailing $ comment."""
    found = re.search(r"\s\$", line)
    return (line, "") if found is None else (line[:found.start()], line[found.start():])


def _tokens(statement):
    """Words of a statement, keeping quoted and braced values whole and key=value together."""
    statement = re.sub(r"\s*=\s*", "=", statement)
    return re.findall(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+", statement)


def _subcircuit_of(tokens):
    """Subcircuit named by an X line: the last word before its parameters."""
    words = []
    for word in tokens[1:]:
        if word.lower() == "params:" or "=" in word:
            break
        words.append(word)
    if len(words) < 2:
        raise MismatchError(f"instance line '{' '.join(tokens)[:80]}' names no nodes and subcircuit")
    return words[-1]


# ---------------------------------------------------------------- parse
def _parse(text):
    """Top-level lines, and each subcircuit's header, body and position.

    Lines of .control blocks are kept apart, so a command is never read as an
    element.
    """
    top, definitions, current, control = [], {}, None, False
    for line in _logical_lines(text):
        stripped = line.strip().lower()
        if control or stripped.startswith(".control"):
            control = not stripped.startswith(".endc")
            (top if current is None else current["body"]).append(_Verbatim(line))
            continue
        if SUBCKT.match(line):
            if current is not None:
                raise MismatchError(f"subcircuit inside subcircuit {current['name']}")
            words = _tokens(_split_comment(line)[0])
            if len(words) < 2:
                raise MismatchError(f"'{line.strip()}' names no subcircuit")
            name = words[1]
            if name.lower() in definitions:
                raise MismatchError(f"subcircuit {name} defined twice")
            current = {"name": name, "header": line, "body": [], "position": len(top)}
            definitions[name.lower()] = current
            top.append(None)
        elif ENDS.match(line):
            if current is None:
                raise MismatchError(".ends with no .subckt")
            current = None
        else:
            (top if current is None else current["body"]).append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current['name']} has no .ends")
    return top, definitions


def _is_device(line):
    return not isinstance(line, _Verbatim) and line.lstrip()[:1] in ("N", "n")


def _is_instance(line):
    return not isinstance(line, _Verbatim) and line.lstrip()[:1] in ("X", "x")


def _with_draw(line, value):
    statement, comment = _split_comment(line)
    tokens = _tokens(statement)
    if len(tokens) < 6 or any("=" in word for word in tokens[1:6]):
        raise MismatchError(f"device line '{line.strip()[:80]}' lacks four nodes and a model")
    if any(word.lower().startswith("delvtrand=") for word in tokens):
        raise MismatchError(f"device line '{line.strip()[:80]}' already carries delvtrand")
    return f"{statement.rstrip()} delvtrand={value:.6e}{comment}"


# ---------------------------------------------------------------- expand
class _Expander:
    def __init__(self, definitions, generator, sigma):
        self.definitions = definitions
        self.generator = generator
        self.sigma = sigma
        self.copies = {name: [] for name in definitions}
        self.reaches = {}

    def has_devices(self, name, trail=()):
        """True where a subcircuit holds a device itself or below."""
        if name in trail:
            raise MismatchError(f"subcircuit {name} instances itself")
        if name not in self.reaches:
            found = False
            for line in self.definitions[name]["body"]:
                if _is_device(line):
                    found = True
                elif _is_instance(line):
                    found = self.has_devices(self.child(line), trail + (name,)) or found
            self.reaches[name] = found
        return self.reaches[name]

    def child(self, line):
        """Key of the subcircuit an X line names."""
        name = _subcircuit_of(_tokens(_split_comment(line)[0]))
        if name.lower() not in self.definitions:
            raise MismatchError(f"instance line '{line.strip()[:80]}' names {name}, which the netlist does not define")
        return name.lower()

    def rewrite(self, lines):
        """Lines with a draw on every device and a fresh copy under every instance."""
        result = []
        for line in lines:
            if line is None:
                result.append(None)
            elif _is_device(line):
                result.append(_with_draw(line, self.generator.gauss(0.0, self.sigma)))
            elif _is_instance(line) and self.has_devices(child := self.child(line)):
                result.append(self.instance(line, child))
            else:
                result.append(line)
        return result

    def instance(self, line, child):
        statement, comment = _split_comment(line)
        name = self.definitions[child]["name"]
        copy = f"{name}_mc{len(self.copies[child]) + 1}"
        if copy.lower() in self.definitions:
            raise MismatchError(f"copy name {copy} is taken by a subcircuit of the netlist")
        self.copies[child].append((copy, None))
        index = len(self.copies[child]) - 1
        body = self.rewrite(self.definitions[child]["body"])
        self.copies[child][index] = (copy, body)
        tokens = _tokens(statement)
        position = len(tokens) - 1 - tokens[::-1].index(_subcircuit_of(tokens))
        tokens[position] = copy
        return " ".join(tokens) + comment


def with_mismatch(netlist_text, seed, sigma=SIGMA, folder="."):
    """The netlist with delvtrand on every BSIM-CMG device of every instance.

    Values come from random.Random(seed).gauss(0, sigma), in the order in which
    the top-level lines reach the devices, so one seed always gives the same
    text. The text must hold the top-level instances, and every .include that
    defines subcircuits is read in. Subcircuits that no instance reaches are
    left as they are.
    """
    if not isinstance(seed, int) or sigma <= 0:
        raise MismatchError(f"seed {seed!r} and sigma {sigma!r}: an integer seed and a positive sigma are needed")
    top, definitions = _parse(_inline(netlist_text, folder))
    expander = _Expander(definitions, random.Random(seed), sigma)
    top = expander.rewrite(top)
    if not any(expander.copies.values()) and not any(line and _is_device(line) for line in top):
        raise MismatchError("no instance in the netlist reaches a device")

    # copies in place of each definition that was instanced
    blocks = {}
    for key, definition in definitions.items():
        copies = expander.copies[key]
        if not copies:
            blocks[definition["position"]] = [definition["header"], *definition["body"], f".ends {definition['name']}"]
            continue
        text = []
        for copy, body in copies:
            header = re.sub(r"(?i)^(\s*\.subckt\s+)\S+", lambda found: found[1] + copy, definition["header"])
            text += [header, *body, f".ends {copy}"]
        blocks[definition["position"]] = text
    lines = []
    for position, line in enumerate(top):
        lines.extend(blocks[position] if line is None else [line])
    return "\n".join(lines)


def draws(netlist_text):
    """Every delvtrand value of a netlist, in text order."""
    return [float(value) for value in re.findall(r"(?i)\bdelvtrand=(\S+)", netlist_text)]

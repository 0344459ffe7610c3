#!/usr/bin/env python3

import argparse
import concurrent.futures
import fnmatch
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Noise terms of the kit's cards. A copy of a card with these at zero makes no noise and leaves the
# operating point alone. The PSP gate and body resistances (rgo, rshg, rbulko, rwello) keep their
# noise, because zeroing them moves the operating point of long devices.
PSP_TERMS = ("fnto", "fntedgeo", "swign", "nfalw", "nfblw", "nfclw", "nfaedgelw", "nfbedgelw", "nfcedgelw")
NOISE_TERMS = {
    "psp103va": PSP_TERMS,
    "pspnqs103va": PSP_TERMS,
    "r3_cmc": ("sw_noise", "kfn"),
}
DEFAULT_ON = {"sw_noise"}   # on when a card leaves it out, so it is added
QUIET = "_quiet"

NOISELESS = set("cvilefghbka")   # elements that make no noise in .noise
RESERVED = {"full", "rest"}

BAND_FRACTION = 2 / 3   # a band is the narrowest run of whole decades with this much of the power
BAND_SHARE = 0.1        # percent of the output power below which a group gets no band
OP_DIGITS = 1e-9        # relative change of a printed node voltage or current that counts as a move
OP_FLOOR = 1e-15        # absolute change below which a value near zero has not moved
TOTAL_AGREEMENT = 0.01  # integral of a spectrum against ngspice's onoise_total
BENCH_AGREEMENT = 1e-4  # the full run's output noise against the bench's own
RAISED = 1e-4           # share of the output power by which a group may raise it (rounding)
DEFAULT_JOBS = 3
RUN_MINUTES = 30


class SplitError(Exception):
    pass


# SPICE LINES

def tokens(text):
    text = text.split(";", 1)[0]
    text = re.sub(r"\s*=\s*", "=", text.strip())
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+", text)


def logical_lines(lines):
    """(first, last, text) of each line joined with its '+' continuations, without comments and blanks."""
    joined = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            first, _, text = joined[-1]
            joined[-1] = (first, index, text + " " + stripped[1:].strip())
        else:
            joined.append((index, index, stripped))
    return joined


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SplitError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def card_block(lines, start):
    """End (exclusive) of the line at start and its '+' continuations, across blank and comment lines."""
    end = start + 1
    for index in range(start + 1, len(lines)):
        stripped = lines[index].strip()
        if stripped.startswith("+"):
            end = index + 1
        elif stripped and not stripped.startswith("*"):
            break
    return end


# NETLIST

@dataclass
class Element:
    name: str
    letter: str
    nets: list
    model: str
    words: list
    first: int = 0
    last: int = 0


@dataclass
class Subckt:
    name: str
    header: list
    body: list = field(default_factory=list)   # (words, Element or None)


@dataclass
class Device:
    path: str
    model: str
    nets: list
    noise: str      # "switch", "fixed" or "none"


def parse_element(words):
    name = words[0].lower()
    letter = name[0]
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    nets = [net.lower() for net in positional[1:]]
    if letter == "x":
        if len(positional) < 2:
            raise SplitError(f"instance {words[0]} names no subcircuit")
        return Element(name, letter, nets[:-1], positional[-1].lower(), words)
    if letter == "d" and len(positional) >= 4:
        return Element(name, letter, nets[:2], positional[3].lower(), words)
    if letter in "rcl":
        return Element(name, letter, nets[:2], letter, words)
    return Element(name, letter, nets, letter, words)


def parse_netlist(lines, source):
    """Top-level elements and subcircuits of one file, leaving out its .control block."""
    top = []
    subckts = {}
    current = None
    control = False
    for first, last, text in logical_lines(lines):
        words = tokens(text)
        if not words:
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            if current is not None:
                raise SplitError(f"{source}: subcircuit {words[1]} inside {current.name}")
            current = Subckt(words[1].lower(), words)
            if current.name in subckts:
                raise SplitError(f"{source}: subcircuit {words[1]} defined twice")
            subckts[current.name] = current
        elif head == ".ends":
            if current is None:
                raise SplitError(f"{source}: .ends without .subckt")
            current = None
        elif current is not None:
            current.body.append((words, None if head.startswith(".") else parse_element(words)))
        elif not head.startswith("."):
            element = parse_element(words)
            element.first, element.last = first, last
            top.append(element)
    if current is not None:
        raise SplitError(f"{source}: subcircuit {current.name} has no .ends")
    return top, subckts


@dataclass
class Deck:
    folder: Path
    lines: list
    top: list
    subckts: dict
    includes: list
    kit_files: list


def read_deck(folder):
    """The deck that signoff composed in folder: run.sp and the files that it includes from there."""
    folder = Path(folder)
    path = folder / "run.sp"
    if not path.is_file():
        raise SplitError(f"no composed deck: {path}")
    lines = path.read_text().splitlines()
    top, subckts = parse_netlist(lines, path)
    includes = []
    kit_files = []
    for _, _, text in logical_lines(lines):
        words = tokens(text)
        head = words[0].lower()
        if head == ".include":
            included = Path(words[1].strip("'\""))
            if included.is_absolute():
                kit_files.append((included, None))
                continue
            if not (folder / included).is_file():
                raise SplitError(f"{path}: included file {included} is missing")
            includes.append(included)
            more_top, more = parse_netlist((folder / included).read_text().splitlines(), folder / included)
            if more_top:
                raise SplitError(f"{folder / included}: elements outside a subcircuit ({more_top[0].name})")
            for name, subckt in more.items():
                if name in subckts:
                    raise SplitError(f"{folder / included}: subcircuit {name} defined twice")
                subckts[name] = subckt
        elif head == ".lib":
            if len(words) != 3:
                raise SplitError(f"{path}: .lib without a file and a section: {text}")
            kit_files.append((Path(words[1].strip("'\"")), words[2].lower()))
    return Deck(folder, lines, top, subckts, includes, kit_files)


def elaborate(deck, kit):
    """Every device of the deck with its instance path, from the top level down to the kit's cells."""
    devices = []

    def walk(elements, prefix, stack):
        for element in elements:
            path = prefix + element.name
            if element.letter == "x" and element.model in deck.subckts:
                if element.model in stack:
                    raise SplitError(f"subcircuit {element.model} instantiates itself at {path}")
                walk([entry for _, entry in deck.subckts[element.model].body if entry],
                     path + ".", stack | {element.model})
                continue
            if element.letter == "x":
                if element.model not in kit:
                    raise SplitError(f"{path}: no subcircuit {element.model} in the deck or the kit")
                noise = kit_noise(kit[element.model])
            elif element.letter == "r":
                noise = "switch"
            elif element.letter in NOISELESS:
                noise = "none"
            else:
                noise = "fixed"
            devices.append(Device(path, element.model, element.nets, noise))

    walk(deck.top, "", frozenset())
    return devices


# KIT

@dataclass
class KitCell:
    name: str
    file: Path
    lines: list


def kit_library(entries):
    """Every subcircuit that the deck's .lib sections and absolute includes define."""
    cells = {}
    seen = set()

    def read(path, section):
        if (path, section) in seen:
            return
        seen.add((path, section))
        if not path.is_file():
            raise SplitError(f"no such kit file: {path}")
        lines = path.read_text(errors="replace").splitlines()
        if section is not None:
            heads = [line.split() for line in lines]
            start = next((index for index, words in enumerate(heads) if len(words) == 2
                          and words[0].lower() == ".lib" and words[1].lower() == section), None)
            if start is None:
                raise SplitError(f"{path}: no section {section}")
            for words in heads[start + 1:]:
                if words and words[0].lower() == ".endl":
                    break
                if len(words) >= 2 and words[0].lower() == ".include":
                    read(path.parent / words[1].strip("'\""), None)
                elif len(words) == 3 and words[0].lower() == ".lib":
                    read(path.parent / words[1].strip("'\""), words[2].lower())
            return
        current = None
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = KitCell(words[1].lower(), path, [line])
            elif current is not None:
                current.lines.append(line)
                if words[0].lower() == ".ends":
                    cells.setdefault(current.name, current)
                    current = None

    for path, section in entries:
        read(path, section)
    return cells


def kit_noise(cell):
    letters = {text[0].lower() for _, _, text in logical_lines(cell.lines[1:-1])
               if text[0] not in ".+"}
    if letters <= NOISELESS:
        return "none"
    return "switch" if letters <= NOISELESS | {"r", "n"} else "fixed"


def quiet_card(lines, where):
    """A .model card (its first line and continuations) renamed, with its noise terms at zero."""
    words = tokens(" ".join(line.strip().lstrip("+") for line in lines))
    if len(words) < 3:
        raise SplitError(f"{where}: a .model line without a name and a type")
    name, kind = words[1], words[2].lower()
    if kind not in NOISE_TERMS:
        raise SplitError(f"{where}: no noise switch known for the {kind} card {name}")
    lines = list(lines)
    lines[0] = re.sub(rf"(?i)^(\s*\.model\s+){re.escape(name)}(?=\s)", rf"\g<1>{name}{QUIET}", lines[0])
    for term in NOISE_TERMS[kind]:
        pattern = re.compile(rf"(?i)(?<![\w.])({term})(\s*=\s*)('[^']*'|\{{[^}}]*\}}|[^\s'{{}}]+)")
        count = sum(len(pattern.findall(line)) for line in lines)
        if count > 1:
            raise SplitError(f"{where}: card {name} sets {term} {count} times")
        if count == 0:
            if term not in DEFAULT_ON:
                raise SplitError(f"{where}: card {name} has no {term}")
            lines.append(f"+ {term}=0")
            continue
        lines = [pattern.sub(r"\g<1>\g<2>0", line) for line in lines]
    return name.lower(), lines


def quiet_cards(lines, where):
    """Lines with every .model card quiet and renamed, and the old names of those cards."""
    out = []
    renamed = set()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".model":
            end = card_block(lines, index)
            name, card = quiet_card(lines[index:end], where)
            renamed.add(name)
            out.extend(card)
            index = end
        else:
            out.append(lines[index])
            index += 1
    return out, renamed


def rename_words(line, renamed):
    return re.sub(r"[^\s=]+", lambda match: match.group(0) + QUIET
                  if match.group(0).lower() in renamed else match.group(0), line)


def quiet_cell(cell, folder, written):
    """A renamed copy of a kit cell with every noise source off; the card files it includes go into folder."""
    header_end = card_block(cell.lines, 0)
    header = cell.lines[:header_end]
    header[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){re.escape(cell.name)}(?=\s|$)",
                       rf"\g<1>{cell.name}{QUIET}", header[0])

    # included cards
    renamed = set()
    body = []
    for line in cell.lines[header_end:-1]:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            source = cell.file.parent / words[1].strip("'\"")
            target = f"quiet_{source.name}"
            if target not in written:
                if not source.is_file():
                    raise SplitError(f"{cell.file}: included file {source} is missing")
                text, names = quiet_cards(source.read_text(errors="replace").splitlines(), source)
                written[target] = names
                (folder / target).write_text("\n".join(text) + "\n")
            renamed |= written[target]
            body.append(f".include {target}")
        else:
            body.append(line)

    # inline cards
    body, names = quiet_cards(body, f"{cell.file} ({cell.name})")
    renamed |= names

    # elements
    result = []
    starts = {first: (last, text) for first, last, text in logical_lines(body)}
    index = 0
    while index < len(body):
        if index not in starts:
            result.append(body[index])
            index += 1
            continue
        last, text = starts[index]
        part = body[index:last + 1]
        letter = text[0].lower()
        if letter == ".":
            result.extend(part)
        elif letter == "r":
            result.extend(rename_words(line, renamed) for line in part)
            result.append("+ noisy=0")
        elif letter == "n":
            if not any(word.lower() in renamed for word in tokens(text)):
                raise SplitError(f"{cell.file}: {cell.name} uses a card with no quiet copy: {text[:60]}")
            result.extend(rename_words(line, renamed) for line in part)
        elif letter in NOISELESS:
            result.extend(part)
        else:
            raise SplitError(f"{cell.file}: no noise switch for the element {text.split()[0]} of {cell.name}")
        index = last + 1
    return header + result + [f".ends {cell.name}{QUIET}"]


# GROUPS

@dataclass
class Pattern:
    path: str
    model: str = None
    nets: tuple = ()

    def matches(self, device):
        return (fnmatch.fnmatchcase(device.path, self.path)
                and (self.model is None or fnmatch.fnmatchcase(device.model, self.model))
                and (not self.nets or bool(set(self.nets) & set(device.nets))))

    def __str__(self):
        extra = [f"model {self.model}"] if self.model else []
        extra += [f"nets {' '.join(self.nets)}"] if self.nets else []
        return self.path + (f" ({', '.join(extra)})" if extra else "")


@dataclass
class Group:
    name: str
    label: str
    patterns: list


def read_pattern(entry, where):
    if isinstance(entry, str) and entry:
        return Pattern(entry.lower())
    if not isinstance(entry, dict):
        raise SplitError(f"{where}: a device pattern must be a path or a table with path, model and nets")
    unknown = set(entry) - {"path", "model", "nets"}
    if unknown:
        raise SplitError(f"{where}: unknown keys {', '.join(sorted(unknown))} in a device pattern")
    path, model, nets = entry.get("path"), entry.get("model"), entry.get("nets", [])
    if not isinstance(path, str) or not path:
        raise SplitError(f"{where}: a device pattern without a path")
    if model is not None and not isinstance(model, str):
        raise SplitError(f"{where}: model must be a name")
    if not isinstance(nets, list) or not all(isinstance(net, str) and net for net in nets):
        raise SplitError(f"{where}: nets must be a list of net names")
    return Pattern(path.lower(), model.lower() if model else None, tuple(net.lower() for net in nets))


def read_groups(path):
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no such groups file: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SplitError(f"{path}: {error}") from None
    entries = data.get("group")
    if not isinstance(entries, list) or not entries:
        raise SplitError(f"{path}: no [[group]] entries")
    groups = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: group {entry.get('name', number)}"
        unknown = set(entry) - {"name", "label", "devices"}
        if unknown:
            raise SplitError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        name, label, patterns = entry.get("name"), entry.get("label"), entry.get("devices")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name) or name in RESERVED:
            raise SplitError(f"{where}: the name must be lower case letters, digits and _, and not "
                             f"{' or '.join(sorted(RESERVED))}")
        if not isinstance(label, str) or not label.strip():
            raise SplitError(f"{where}: no label")
        if not isinstance(patterns, list) or not patterns:
            raise SplitError(f"{where}: devices must be a list of instance path patterns")
        if name in {group.name for group in groups}:
            raise SplitError(f"{path}: group {name} given twice")
        groups.append(Group(name, label.strip(), [read_pattern(pattern, where) for pattern in patterns]))
    return groups


def assign(groups, devices):
    """Device paths of each group, the switchable devices in no group, and those with no switch."""
    noisy = [device for device in devices if device.noise != "none"]
    members = {}
    owner = {}
    for group in groups:
        chosen = []
        for pattern in group.patterns:
            found = [device for device in noisy if pattern.matches(device)]
            if not found:
                raise SplitError(f"group {group.name}: pattern {pattern} matches no device that makes noise")
            chosen.extend(found)
        for device in chosen:
            if device.noise == "fixed":
                raise SplitError(f"group {group.name}: {device.path} ({device.model}) has no noise switch")
            if owner.setdefault(device.path, group.name) != group.name:
                raise SplitError(f"{device.path} is in groups {owner[device.path]} and {group.name}")
        members[group.name] = sorted({device.path for device in chosen})
    rest = sorted(device.path for device in noisy if device.path not in owner and device.noise == "switch")
    fixed = sorted((device for device in noisy if device.path not in owner and device.noise == "fixed"),
                   key=lambda device: device.path)
    return members, rest, fixed


# DECKS

def quiet_netlist(deck, quiet):
    """Top-level lines to replace, subcircuit copies and kit cells that switch off the devices in quiet."""
    quiet = set(quiet)
    applied = set()
    copies = {}
    texts = []
    cells = set()
    counts = {}

    def under(path):
        return any(device == path or device.startswith(path + ".") for device in quiet)

    def new_words(element, path):
        words = list(element.words)
        if element.letter == "x" and element.model in deck.subckts:
            if not under(path):
                return None
            name = copy_of(deck.subckts[element.model], path)
        elif path not in quiet:
            return None
        elif element.letter == "x":
            cells.add(element.model)
            name = element.model + QUIET
        elif element.letter == "r":
            applied.add(path)
            return words + ["noisy=0"]
        else:
            raise SplitError(f"{path}: no noise switch for a {element.letter} element")
        positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
        words[positional - 1] = name
        applied.add(path)
        return words

    def copy_of(subckt, path):
        body = []
        for words, element in subckt.body:
            changed = new_words(element, f"{path}.{element.name}") if element else None
            body.append(" ".join(changed or words))
        key = (subckt.name, tuple(body))
        if key not in copies:
            counts[subckt.name] = counts.get(subckt.name, 0) + 1
            name = f"{subckt.name}{QUIET}{counts[subckt.name]}"
            header = list(subckt.header)
            header[1] = name
            texts.extend([" ".join(header)] + body + [f".ends {name}", ""])
            copies[key] = name
        return copies[key]

    replaced = {}
    for element in deck.top:
        changed = new_words(element, element.name)
        if changed:
            replaced[element.first] = (element.last, " ".join(changed))
    missing = quiet - applied
    if missing:
        raise SplitError(f"no such device: {sorted(missing)[0]}")
    return replaced, texts, cells


def bench_control(deck):
    """Lines of the bench's .control block before its noise run at OUT, and that run."""
    lines = [text for _, _, text in logical_lines(deck.lines)]
    heads = [text.split()[0].lower() for text in lines]
    if ".control" not in heads or ".endc" not in heads:
        raise SplitError(f"{deck.folder / 'run.sp'}: no .control block")
    block = lines[heads.index(".control") + 1:heads.index(".endc")]
    noise = next((text for text in block if re.match(r"(?i)noise\s+v\(out\)\s", text)), None)
    if noise is None:
        raise SplitError(f"{deck.folder / 'run.sp'}: no `noise v(out) ...` line in the bench")
    # the bench's own steps to its operating point (an op with WAKE closed, then alters) stay
    prologue = block[:block.index(noise)]
    words = noise.split()
    if len(words) != 7 or words[3].lower() != "dec":
        raise SplitError(f"{deck.folder / 'run.sp'}: expected `noise v(out) SOURCE dec N 1 1g`, found `{noise}`")
    if spice_number(words[5]) != 1 or spice_number(words[6]) != 1e9:
        raise SplitError(f"{deck.folder / 'run.sp'}: the noise at OUT must run from 1 Hz to 1 GHz: `{noise}`")
    prologue = [text for text in prologue if not re.match(r"(?i)set\s+num_threads", text)]
    return ["set num_threads=1"] + prologue + [
        "op", "print all > op.txt", noise, "print onoise_total",
        "setplot previous", "set wr_singlescale", "set wr_vecnames", "wrdata spectrum.dat onoise_spectrum"]


def write_run(deck, kit, folder, quiet, control, spiceinit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    replaced, copies, cells = quiet_netlist(deck, quiet)
    includes = []
    if cells:
        written = {}
        text = []
        for name in sorted(cells):
            text.extend(quiet_cell(kit[name], folder, written) + [""])
        (folder / "quiet_cells.spice").write_text("\n".join(text))
        includes.append(".include quiet_cells.spice")
    if copies:
        (folder / "quiet_netlist.spice").write_text("\n".join(copies))
        includes.append(".include quiet_netlist.spice")

    out = []
    index = 0
    control_block = False
    while index < len(deck.lines):
        line = deck.lines[index]
        head = line.split()[0].lower() if line.split() else ""
        if head == ".control":
            control_block = True
            out.extend(includes + [".control"] + control + [".endc"])
        elif head == ".endc":
            control_block = False
        elif control_block:
            pass
        elif index in replaced:
            last, text = replaced[index]
            out.append(text)
            index = last + 1
            continue
        else:
            out.append(line)
        index += 1
    (folder / "run.sp").write_text("\n".join(out) + "\n")
    for included in deck.includes:
        target = folder / included
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(deck.folder / included, target)
    shutil.copyfile(spiceinit, folder / ".spiceinit")


# RUNS

def simulate(folders, jobs):
    """ngspice in each folder, at most jobs at a time; the seconds each took."""
    def one(folder):
        start = time.monotonic()
        with open(folder / "run.log", "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                        timeout=RUN_MINUTES * 60)
            except subprocess.TimeoutExpired:
                raise SplitError(f"{folder}: ngspice ran longer than {RUN_MINUTES} minutes") from None
        if result.returncode != 0:
            raise SplitError(f"{folder}: ngspice exited with {result.returncode} (see run.log)")
        return time.monotonic() - start

    seconds = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, folder): folder for folder in folders}
        for future in concurrent.futures.as_completed(futures):
            try:
                seconds[futures[future]] = future.result()
            except (SplitError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise SplitError("; ".join(sorted(errors)))
    return seconds


# MEASUREMENT

@dataclass
class Run:
    name: str
    frequency: np.ndarray
    density: np.ndarray
    total: float
    op: dict


def printed(path, name):
    """The value of one `name = number` line, printed exactly once in a log."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no such log: {path}")
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(values) != 1:
        raise SplitError(f"{path}: {name} printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise SplitError(f"{path}: {name} is not a number: {values[0]}") from None
    if not math.isfinite(value):
        raise SplitError(f"{path}: {name} is {value}")
    return value


def read_op(path):
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no operating point: {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SplitError(f"{path}: unreadable line: {line.strip()}")
        values[match.group(1).lower()] = value
    if not values:
        raise SplitError(f"{path}: empty operating point")
    return values


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no spectrum: {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or [name.lower() for name in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise SplitError(f"{path}: expected a header `frequency onoise_spectrum` and data under it")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise SplitError(f"{path}: non-numeric data ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise SplitError(f"{path}: every row must hold a frequency and a density")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(density < 0):
        raise SplitError(f"{path}: densities must be finite and not negative")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SplitError(f"{path}: frequencies must be positive and rise strictly")
    return frequency, density


def read_run(folder, name):
    folder = Path(folder)
    frequency, density = read_spectrum(folder / "spectrum.dat")
    total = printed(folder / "run.log", "onoise_total")
    return Run(name, frequency, density, total, read_op(folder / "op.txt"))


def segment_power(frequency, density):
    """Noise power of each interval, for a density that follows a power law between points (as ngspice)."""
    power = np.maximum(np.asarray(density, dtype=float) ** 2, 1e-38)
    log_power, log_frequency = np.log(power), np.log(frequency)
    exponent = np.diff(log_power) / np.diff(log_frequency) + 1
    ratio = frequency[:-1] / frequency[1:]
    top = power[1:] * frequency[1:]
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        general = top * (1 - ratio ** exponent) / exponent
    flat = np.abs(exponent - 1) < 1e-10
    near = np.abs(exponent) < 1e-10
    result = np.where(near, top * np.diff(log_frequency), general)
    return np.where(flat, power[1:] * np.diff(frequency), result)


def decade_edges(frequency):
    """Indices of the points at whole decades; the sweep must start and stop on one and hold each between."""
    first, last = math.log10(frequency[0]), math.log10(frequency[-1])
    if abs(first - round(first)) > 1e-6 or abs(last - round(last)) > 1e-6 or round(last) <= round(first):
        raise SplitError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) must start and stop "
                         "at whole decades")
    edges = []
    for exponent in range(round(first), round(last) + 1):
        index = int(np.argmin(np.abs(np.log10(frequency) - exponent)))
        if abs(math.log10(frequency[index]) - exponent) > 1e-6:
            raise SplitError(f"the sweep has no point at 1e{exponent} Hz")
        edges.append(index)
    return edges


def band(powers, fraction=BAND_FRACTION):
    """First and last decade of the narrowest run with fraction of the total, the stronger or else the lower."""
    total = sum(powers)
    if total <= 0:
        return None
    for width in range(1, len(powers) + 1):
        spans = [(sum(powers[start:start + width]), -start) for start in range(len(powers) - width + 1)]
        best, start = max(spans)
        if best >= fraction * total:
            return -start, -start + width - 1
    return 0, len(powers) - 1


def frequency_text(hertz):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3), ("Hz", 1.0)):
        if hertz >= scale:
            return f"{hertz / scale:g}", unit
    return f"{hertz:g}", "Hz"


def band_text(low, high):
    (low_value, low_unit), (high_value, high_unit) = frequency_text(low), frequency_text(high)
    if low_unit == high_unit:
        return f"{low_value} to {high_value} {high_unit}"
    return f"{low_value} {low_unit} to {high_value} {high_unit}"


@dataclass
class Row:
    name: str
    label: str
    power: float
    electrons: float
    share: float
    band: str


def split(full, runs, labels, per_electron):
    """One row a run: the drop of the output noise power from the full run, referred to the input."""
    if per_electron == 0 or not math.isfinite(per_electron):
        raise SplitError("the gain per electron must be finite and not zero")
    edges = decade_edges(full.frequency)
    reference = segment_power(full.frequency, full.density)
    total = float(np.sum(reference))
    if total <= 0:
        raise SplitError("the full run has no output noise")
    rows = []
    for run in runs:
        if run.frequency.shape != full.frequency.shape or \
                not np.allclose(run.frequency, full.frequency, rtol=1e-9):
            raise SplitError(f"run {run.name}: its frequencies are not those of the full run")
        removed = reference - segment_power(run.frequency, run.density)
        power = float(np.sum(removed))
        if power < -RAISED * total:
            raise SplitError(f"run {run.name} raised the output noise power by {-100 * power / total:.3g}% "
                             f"instead of lowering it")
        decades = [float(np.sum(removed[edges[index]:edges[index + 1]])) for index in range(len(edges) - 1)]
        span = band(decades) if power >= BAND_SHARE / 100 * total else None
        text = ""
        if span:
            low, high = (full.frequency[edges[index]] for index in (span[0], span[1] + 1))
            text = band_text(10.0 ** round(math.log10(low)), 10.0 ** round(math.log10(high)))
        rows.append(Row(run.name, labels[run.name], power, math.sqrt(max(power, 0.0)) / abs(per_electron),
                        100 * power / total, text))
    rows.sort(key=lambda row: (-row.power, row.name))
    return rows, total


def share_above(run, hertz):
    powers = segment_power(run.frequency, run.density)
    return 100 * float(np.sum(powers[run.frequency[:-1] >= hertz * (1 - 1e-9)])) / float(np.sum(powers))


def check_total(run):
    mine = math.sqrt(float(np.sum(segment_power(run.frequency, run.density))))
    if abs(mine / run.total - 1) > TOTAL_AGREEMENT:
        raise SplitError(f"run {run.name}: its spectrum integrates to {mine:.4g} V, ngspice printed "
                         f"onoise_total = {run.total:.4g} V")


def check_op(full, run):
    """The run's operating point against the full run's, node by node."""
    missing = sorted(set(full.op) ^ set(run.op))
    if missing:
        raise SplitError(f"run {run.name}: its operating point does not list the same nodes as the full run "
                         f"({missing[0]})")
    for node, value in full.op.items():
        if abs(run.op[node] - value) > OP_DIGITS * max(abs(value), abs(run.op[node])) + OP_FLOOR:
            raise SplitError(f"run {run.name}: the operating point moved ({node} from {value:.10g} "
                             f"to {run.op[node]:.10g})")


# REPORT

def describe(deck):
    """Corner, conditions, leakage and extracted cells of the composed deck."""
    title = re.match(r"\*\s*run at (\S+?),\s*(.*)", deck.lines[0])
    if not title:
        raise SplitError(f"{deck.folder / 'run.sp'}: the title does not name the corner: {deck.lines[0]}")
    leakage = None
    for _, _, text in logical_lines(deck.lines):
        if text.lower().startswith(".param"):
            for word in tokens(text)[1:]:
                if word.lower().startswith("ileak="):
                    leakage = spice_number(word.split("=", 1)[1])
    if leakage is None:
        raise SplitError(f"{deck.folder / 'run.sp'}: no ileak parameter")
    extracted = []
    for included in deck.includes:
        for line in (deck.folder / included).read_text().splitlines():
            match = re.match(r"\*\s*(\S+), extracted\b", line)
            if match:
                extracted.append(match.group(1))
    return title.group(1), title.group(2).strip(), leakage, extracted


def commit(root, output):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SplitError(f"no git commit to name: {error}") from None
    output = Path(output).resolve()
    changed = [line for line in status if (Path(root) / line[3:].strip()).resolve() != output]
    return head + (" with uncommitted changes" if changed else "")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return lines + [""]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 100) + [""]


def report(rows, total_power, facts):
    closure = sum(row.power for row in rows) / total_power * 100
    corner, leakage, extracted = facts["corner"], facts["leakage"], facts["extracted"]
    leakage_text = "zero leakage" if leakage == 0 else f"{leakage:g} A of leakage"
    netlist = "schematic netlists" + (f" with the extracted {', '.join(extracted)}" if extracted else "")
    fixed = ", ".join(f"``{device.path}`` ({device.model})" for device in facts["fixed"])
    out = [".. Generated by tools/noise_split.py (make noise-split). Do not edit by hand: change "
           "bench/noise_groups.toml or the tool.", "", "Output noise by source", "======================", ""]
    out += paragraph(
        "We split the channel's output noise by source. The noise of one group of devices is switched off "
        "at a time, and the drop in the output noise power from 1 Hz to 1 GHz is that group's part. A "
        "group's devices get a renamed copy of their own model card in which the noise terms are zero:")
    out += [
        "- fnto, fntedgeo and swign (thermal) and nfalw, nfblw and nfclw with their edge forms (flicker) in "
        "the PSP MOS cards",
        "- sw_noise and kfn in the rppd card",
        "- noisy=0 on the cap_cmim head resistor and on plain resistors",
        ""]
    out += paragraph(
        "Nothing else changes, so the operating point stays where it was. Every run is checked against "
        "the run with all sources on, node by node, and the split stops if a node has moved. A subcircuit "
        "used more than once is copied along the instance path, so a group can hold the devices of one "
        "instance. The groups are drawn in ``bench/noise_groups.toml`` by instance paths and device "
        "patterns, and the devices in no group are switched off together as the rest. Each drop is "
        "referred to the input with the peak per electron of the bench's own run.")
    out += paragraph(
        "The gate and body resistances of the PSP cards (rgo, rshg, rbulko and rwello) have no noise switch "
        "and stay on in every run, so the groups close below 100%."
        + (f" These elements have no switch either and stay on as well: {fixed}." if fixed else ""))
    out += table(["Figure", "Value"], [
        ["ENC, every source on", f"{facts['enc']:.0f} e- rms"],
        ["Output noise, 1 Hz to 1 GHz", f"{facts['noise_v'] * 1e6:.1f} uV rms"],
        ["Peak per electron", f"{facts['per_electron'] * 1e9:.2f} nV"],
        ["Closure (groups and the rest against the total power)", f"{closure:.1f}%"],
        ["Output noise power above 1 MHz", f"{facts['above_1mhz']:.0f}%"],
    ])
    out += ["Sources", "-------", ""]
    out += paragraph(
        "Each group's figure is the square root of the power it removes, in e- rms at the input, with its "
        "share of the output noise power. Its band is the narrowest span of whole decades that holds at "
        f"least {BAND_FRACTION:.0%} of that power, given for groups with {BAND_SHARE:g}% of the power or "
        "more.")
    out += table(["Group", "Source", "e- rms", "Share", "Band"],
                 [[f"``{row.name}``", row.label, f"{row.electrons:.0f}", f"{row.share:.1f}%", row.band]
                  for row in rows])
    out += ["The run", "-------", ""]
    out += paragraph(
        f"``make noise-split`` ran the noise bench at {corner} ({facts['conditions']}) with {leakage_text} "
        f"on {netlist}, at commit {facts['commit']}. It made {facts['runs']} ngspice runs of the operating "
        "point and the noise at OUT, one with every source on and one for each group and for the rest, and "
        f"took the peak per electron from the bench's own run. Only {corner} with {leakage_text} was run, "
        "not the other corners or the leakage currents.")
    return "\n".join(out[:-1]) + "\n"


# FLOW

def bench_folder(out):
    runs = sorted(path.parent for path in Path(out).glob("spec/noise/*/run.sp"))
    if len(runs) != 1:
        raise SplitError(f"{out}: expected one composed run of the noise bench under spec/noise, "
                         f"found {len(runs)}")
    return runs[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the channel's output noise by source.")
    parser.add_argument("bench", help="the --out folder of `signoff sim ... noise`")
    parser.add_argument("groups", help="TOML file of [[group]] tables with name, label and devices, each device "
                        "an instance path pattern or a table of path, model and nets")
    parser.add_argument("work", help="folder for the runs")
    parser.add_argument("output", help="reStructuredText to write")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="measure the runs already in the work folder")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.jobs < 1:
            raise SplitError("--jobs must be 1 or more")
        folder = bench_folder(args.bench)
        spiceinit = Path(args.bench) / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SplitError(f"no ngspice start-up file: {spiceinit}")
        deck = read_deck(folder)
        kit = kit_library(deck.kit_files)
        devices = elaborate(deck, kit)
        groups = read_groups(args.groups)
        members, rest, fixed = assign(groups, devices)
        quiet = {group.name: members[group.name] for group in groups}
        labels = {group.name: group.label for group in groups}
        if rest:
            quiet["rest"] = rest
            labels["rest"] = f"the rest, {len(rest)} devices in no group"
        control = bench_control(deck)
        work = Path(args.work)
        folders = {"full": work / "full"} | {name: work / f"group_{name}" for name in quiet}

        if not args.reuse:
            write_run(deck, kit, folders["full"], [], control, spiceinit)
            for name, paths in quiet.items():
                write_run(deck, kit, folders[name], paths, control, spiceinit)
            owner = {path: name for name, paths in quiet.items() for path in paths}
            work.joinpath("devices.txt").write_text("".join(
                f"{device.path} {device.model} {owner.get(device.path, device.noise)}\n"
                for device in devices if device.noise != "none"))
            seconds = simulate(list(folders.values()), args.jobs)
            print(f"noise split: {len(seconds)} runs, longest {max(seconds.values()):.0f} s")

        full = read_run(folders["full"], "full")
        runs = [read_run(folders[name], name) for name in quiet]
        for run in [full] + runs:
            check_total(run)
        for run in runs:
            check_op(full, run)
        bench_noise = printed(folder / "run.log", "out_noise_v")
        if abs(full.total / bench_noise - 1) > BENCH_AGREEMENT:
            raise SplitError(f"the full run's output noise {full.total:.6g} V is not the bench's "
                             f"{bench_noise:.6g} V")
        per_electron = printed(folder / "run.log", "peak_per_electron")
        rows, total_power = split(full, runs, labels, per_electron)
        corner, conditions, leakage, extracted = describe(deck)
        facts = {
            "corner": corner, "conditions": conditions, "leakage": leakage, "extracted": extracted,
            "fixed": fixed, "enc": full.total / abs(per_electron), "noise_v": full.total,
            "per_electron": per_electron, "above_1mhz": share_above(full, 1e6),
            "commit": commit(Path(__file__).resolve().parents[1], args.output), "runs": len(folders),
        }
        text = report(rows, total_power, facts)
        output = Path(args.output)
        output.with_name(output.name + ".part").write_text(text)
        output.with_name(output.name + ".part").replace(output)
    except SplitError as error:
        print(f"noise_split.py: {error}", file=sys.stderr)
        return 1
    closure = sum(row.power for row in rows) / total_power * 100
    print(f"noise split: ENC {facts['enc']:.0f} e-, closure {closure:.1f}%, "
          f"{time.monotonic() - start:.0f} s, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

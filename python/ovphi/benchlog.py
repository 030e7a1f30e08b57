"""Figures of an ngspice log from the benches' shared measurements (benches/measure/)."""
import math
import re

HEADER = re.compile(r"(case|chain|static|against) .+")
FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)")
ERROR = re.compile(r"^(Error|ERROR)\b.*$", re.M)


class LogError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"benchlog: {where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"benchlog: {where}: {text!r} is not finite")
    return value


def errors(text):
    return ERROR.findall(text)


def blocks(text, where):
    """Figures under each echoed header ("case inv", "chain min level 2"), {header: {figure: value}}.
    Figures printed before the first header fall under ""."""
    if found := errors(text):
        raise LogError(f"benchlog: {where}: ngspice says {found[0].strip()!r}")
    result = {"": {}}
    current = ""
    for line in text.splitlines():
        line = line.strip()
        if HEADER.fullmatch(line):
            current = " ".join(line.split())
            if current in result:
                raise LogError(f"benchlog: {where}: {current} appears twice")
            result[current] = {}
            continue
        match = FIGURE.fullmatch(line)
        if match:
            name, value = match.groups()
            if name in result[current]:
                raise LogError(f"benchlog: {where}: {current or 'the top'} prints {name} twice")
            result[current][name] = number(value, f"{where}, {current or 'top'}, {name}")
    return result


def need(found, header, figures, where):
    if header not in found:
        raise LogError(f"benchlog: {where} has no {header}")
    missing = [name for name in figures if name not in found[header]]
    if missing:
        raise LogError(f"benchlog: {where}, {header} has no {', '.join(missing)}")
    return {name: found[header][name] for name in figures}

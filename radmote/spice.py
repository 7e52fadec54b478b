"""Block decks run by the command benches through signoff's header and netlist."""

import os
import pathlib
import re
import subprocess

from radmote.measure import MeasureError, parse_values, run_cost

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(error\b.*|.*\bmeas(?:ure)?\b.*\bfailed\b.*|.*\bis not available\b.*|.*simulation\(s\) aborted.*|.*\bsingular matrix\b.*)$",
                     re.IGNORECASE | re.MULTILINE)

# signoff's own start-up settings for ngspice
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Environment:
    """What signoff hands a command bench: corner, header, netlist and run folder."""

    def __init__(self, environ=None, root=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"]).resolve()
        self.corner = environ["SIGNOFF_CORNER"]
        self.root = pathlib.Path(root or os.getcwd()).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        self.environ = environ

    def number(self, name):
        """A corner figure or parameter that signoff sets, such as SIGNOFF_TEMP."""
        text = self.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
        return spice_number(text)


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix (10u, 1meg, -1n)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def inline(text, root, depth=0):
    """Deck text with every project include read in place and $ROOT set.

    signoff fills in $ROOT only in a plain deck, so a command bench does it here.
    """
    if depth > 4:
        raise MeasureError("includes nested too deep")

    def read(match):
        path = pathlib.Path(match[1])
        if path.is_absolute():
            return match[0]
        path = root / path
        if not path.is_file():
            raise MeasureError(f"included file {path} is missing")
        return inline(path.read_text(), root, depth + 1)

    return INCLUDE.sub(read, text).replace("$ROOT", str(root))


def compose(body, environment, params=None):
    """A whole deck: the body's title, signoff's header and netlist, parameters, the body.

    The includes are read in before the given parameters are taken out of the body, so
    that a parameter also replaces a .param line of an included file.
    """
    lines = body.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise MeasureError("a deck needs its title line")
    params = params or {}
    settings = "".join(f".param {name}={value}\n" for name, value in params.items())
    rest = override(inline("\n".join(lines[1:]), environment.root), params)
    return (f"{lines[0]}\n.include {environment.header}\n.include {environment.netlist}\n"
            f"{settings}{rest}\n")


def override(body, params):
    """Body with its .param lines for the given names removed, so that compose sets them."""
    for name in params:
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        body = pattern.sub("", body)
    return body


def check_log(text):
    """Raise on the signs of a failed ngspice run; return the log."""
    failure = FAILURE.search(text)
    if failure:
        raise MeasureError(f"ngspice: {failure[0].strip()}")
    return text


def run(name, body, environment, params=None, minutes=60):
    """Run one block deck in its own folder and return its values and Newton iterations."""
    folder = environment.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(body, environment, params))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60,
                                    env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{name} deck ran past {minutes} minutes") from error
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"{name} deck: ngspice exited with {result.returncode}")
    check_log(text)
    iterations, _, _ = run_cost(text)
    return parse_values(text), iterations

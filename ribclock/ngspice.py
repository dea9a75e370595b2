"""Run ngspice decks for the command benches."""

import os
import re
import subprocess

PDK = "ihp-sg13g2"


def spiceinit(folder):
    """Write the kit's ngspice start-up file with one thread."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(root, PDK, "libs.tech", "ngspice", ".spiceinit")) as stream:
        text = stream.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(text + "\nset num_threads=1\n")


def run(deck, folder, name, may_fail=()):
    """Run one deck in `folder` and return its log; fail on any ngspice error.

    Measures named in `may_fail` are expected to fail once, where a loop over
    crossings runs past the last one.
    """
    spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    environment = dict(os.environ, PDK=PDK)
    with open(log_path, "w") as log:
        command = ["ngspice", "-b", path]
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    with open(log_path) as stream:
        text = stream.read()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}), see {log_path}")
    expected = [re.compile(rf"^Error: measure\s+{re.escape(measure)}\s") for measure in may_fail]
    bad = [line for line in text.splitlines()
           if (line.lower().startswith("error") or "failed to load" in line
               or "simulation aborted" in line.lower())
           and not any(pattern.match(line) for pattern in expected)]
    if bad:
        raise RuntimeError(f"ngspice reported errors in {name}: {bad[0]} (see {log_path})")
    return text


def assemble(body, root, temperature=None, netlist=None):
    """Put the sign-off header and cell netlist in front of a deck body.

    With `temperature`, the header's own temperature is replaced, and with
    `netlist`, that file stands in for the sign-off cell netlist.
    """
    with open(os.environ["SIGNOFF_HEADER"]) as stream:
        header = stream.read()
    if temperature is not None:
        header, count = re.subn(r"^\.temp\s+\S+$", f".temp {temperature}", header, flags=re.M)
        if count != 1:
            raise ValueError("the sign-off header has no single .temp line")
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    title, _, rest = body.partition("\n")
    return f"{title}\n{header}\n.include {netlist}\n{inline(rest, root)}"


def inline(text, root):
    """Replace $ROOT, and put the project's own included files in place.

    A d_cosim model path inside an included file names $ROOT too, which
    ngspice itself would not expand.
    """
    lines = []
    for line in text.replace("$ROOT", root).splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include" and parts[1].startswith(root + os.sep):
            with open(parts[1]) as stream:
                lines.append(inline(stream.read(), root))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"

"""Decks of the command benches: a project deck with signoff's header and netlist spliced in, and its run."""

import os
import subprocess


class DeckError(ValueError):
    pass


def splice(deck, header, netlist, root, includes=(), replace=()):
    """The deck's text with its title line first, then the includes, then its body with $ROOT set.

    Each (old, new) of replace must occur exactly once in the body.
    """
    with open(os.path.join(root, deck)) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", root)
    for old, new in replace:
        if body.count(old) != 1:
            raise DeckError("%s: expected one %r to replace" % (deck, old))
        body = body.replace(old, new)
    lines = [title] + [".include %s" % path for path in (header, netlist) + tuple(includes)]
    return "\n".join(lines) + "\n" + body


def start(text, path, log, workdir):
    """Writes the deck and starts ngspice on it, its output going to log."""
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        return subprocess.Popen(["ngspice", "-b", path], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)


def finish(path, log, process):
    """The log of a run started by start, once ngspice has exited without an error."""
    code = process.wait()
    with open(log) as handle:
        text = handle.read()
    if code != 0:
        raise DeckError("ngspice exited %d on %s" % (code, path))
    return text

# ---------------------------------------------------------------------------
# spice.py: runs ngspice and rejects unfinished runs
# ---------------------------------------------------------------------------
import pathlib
import subprocess

from hawq import waves


def run(deck, log, stop_time):
    """Run ngspice in batch mode on a deck; raise unless it ran to stop_time cleanly."""
    deck, log = pathlib.Path(deck), pathlib.Path(log)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode}, see {log}")
    waves.check_finished(text, stop_time)
    return text


def wrap(line, width=100):
    """Split a long SPICE line into continuation lines."""
    lines, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")


def run_deck(deck: Path, workdir: Path, params: dict | None = None) -> dict:
    """Run a case deck in ngspice with some .param values replaced. Returns the printed
    figures, or raises RuntimeError when ngspice reports an error or prints no number."""
    text = deck.read_text()
    text = text.replace("../../", f"{ROOT}/")
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, count=1)
        if count != 1:
            raise KeyError(name)
    path = workdir / deck.name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|failed", line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError("\n".join(errors) or f"ngspice exit {result.returncode}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RuntimeError("no figures printed")
    return figures

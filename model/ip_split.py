"""The IP's DCO split and integral-path constants, read from rtl/ridpll_pkg.sv (their one source)."""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGE = os.path.join(ROOT, "rtl", "ridpll_pkg.sv")
NAMES = ("M", "F1", "F2", "F1_IN_F2", "RUN")
LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]*);", re.M)


def ip_split(text=None):
    """{"M", "F1", "F2", "F1_IN_F2", "RUN"} as integers, from the package text (default: the file).
    Raises ValueError if a name is missing, given twice, or not a plain decimal number."""
    if text is None:
        with open(PACKAGE) as f:
            text = f.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = {}
    for name, value in LOCALPARAM.findall(text):
        if name not in NAMES:
            continue
        if name in found:
            raise ValueError("ridpll_pkg: %s is given twice" % name)
        value = value.strip()
        if not re.fullmatch(r"[0-9]+", value):
            raise ValueError("ridpll_pkg: %s = %r is not a decimal number" % (name, value))
        found[name] = int(value)
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ValueError("ridpll_pkg: missing %s" % ", ".join(missing))
    return found


if __name__ == "__main__":
    print(ip_split())

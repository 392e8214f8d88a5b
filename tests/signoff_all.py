#!/usr/bin/env python3
"""Run `signoff run` whole on every configuration in signoff/ and count its items.

Prints signoff's own output, then signoff/pending, then every item that did not pass, each named as a
pending miss (with its pending reason) or as a plain failure, and closes with one line
`N passed, N failed` that counts signoff's items: an item passes only if signoff says pass.
Exits 0 when every verdict is SIGNOFF PASS or SIGNOFF OPEN (all that failed is on the pending list),
else 1. A configuration that can't be read, a missing report or an unknown status counts as failed.
"""
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def configurations():
    return sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))


def main():
    passed = failed = 0
    ok = True
    misses = []
    for config in configurations():
        rel = config.relative_to(ROOT)
        print(f"== signoff run {rel}", flush=True)
        run = subprocess.run(["signoff", "run", str(rel)], cwd=ROOT)
        report = ROOT / "build" / "signoff" / config.stem / "report.json"
        if not report.exists():
            print(f"no report from signoff run {rel} (exit {run.returncode})")
            failed += 1
            ok = False
            misses.append((config.stem, "report", "error", "no report.json", None))
            continue
        data = json.loads(report.read_text())
        verdict = data.get("verdict")
        if verdict not in ("PASS", "OPEN") or run.returncode != 0:
            ok = False
        for check, body in data.get("checks", {}).items():
            for item in body.get("items", []):
                if item.get("status") == "pass":
                    passed += 1
                else:
                    failed += 1
                    misses.append((config.stem, check, item.get("status"), item.get("name"), item.get("pending")))
        print(f"verdict of {rel}: SIGNOFF {verdict}")
    pending = ROOT / "signoff" / "pending"
    print("== signoff/pending (rows not met yet, and parts not built yet)")
    print(pending.read_text() if pending.exists() else "(no pending list)")
    print("== items that did not pass")
    for name, check, status, item, reason in misses:
        label = f"pending miss ({reason})" if reason else "FAILED, not on the pending list"
        print(f"{name}:{check}:{item}  {status}  {label}")
    print("Only SIGNOFF PASS is signed off; OPEN means every miss above is on signoff/pending.")
    print(f"{passed} passed, {failed} failed")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

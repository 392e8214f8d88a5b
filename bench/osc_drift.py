#!/usr/bin/env python3
"""osc_drift: how far the DCO's frequency at a fixed code moves with supply and temperature.

A second review asks whether the fine range can follow supply and temperature drift after the band is
placed. From a typical-process header (--header, .param vdd and .temp are replaced), cells/dco.sp at one
fixed code (--code COARSE F1 F2, vp = 0.9 V) is run at 1.71 / 1.89 V (27 C) and at -40 / 125 C (1.8 V),
schematic with junction areas and wire loads. Prints each frequency, the drifts in % of the nominal,
and the same drifts in fine-1 steps (one step = the fine-1 step measured at the same code).

    python3 bench/osc_drift.py --header HDR_TT --code 4 31 3 [--dir WORK]
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402


def variant(header, path, vdd, temp):
    t = open(header).read()
    t = re.sub(r'^\s*\.param\s+vdd\s*=.*$', f'.param vdd={vdd}', t, flags=re.M | re.I)
    t = re.sub(r'^\s*\.temp\s+.*$', f'.temp {temp}', t, flags=re.M | re.I)
    with open(path, 'w') as fh:
        fh.write(t)
    return path


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--header', required=True)
    ap.add_argument('--code', nargs=3, type=int, required=True)
    ap.add_argument('--dir', default=os.path.join(dm.ROOT, 'build', 'osc_drift'))
    a = ap.parse_args()
    os.makedirs(a.dir, exist_ok=True)
    net = os.path.join(a.dir, 'cells.spice')
    with open(net, 'w') as fh:
        for c in ('dco_line.sp', 'dco_mux.sp', 'dco_fine.sp'):
            fh.write(open(os.path.join(dm.ROOT, 'cells', c)).read() + "\n")
    c, f1, f2 = a.code
    cases = dict(nom=(1.8, 27), v171=(1.71, 27), v189=(1.89, 27), tm40=(1.8, -40), t125=(1.8, 125))
    res = {}
    try:
        for name, (v, t) in cases.items():
            hdr = variant(a.header, os.path.join(a.dir, f'hdr_{name}.spice'), v, t)
            pts = [dict(coarse=c, f1=f1, f2=f2, fest=8e8)]
            if name == 'nom':
                pts += [dict(coarse=c, f1=max(0, f1 - 8), f2=f2, fest=8e8), dict(coarse=c, f1=min(dm.N_F1, f1 + 8), f2=f2, fest=8e8)]
            res[name] = dm.measure_many(hdr, net, pts, os.path.join(a.dir, name), workers=1, name=name)
    except dm.DcoSimError as e:
        sys.stderr.write(f"osc_drift: {e}\n")
        return 1
    f0 = res['nom'][0]['f_hz']
    lo, hi = res['nom'][1], res['nom'][2]
    step = abs(lo['f_hz'] - hi['f_hz']) / (hi['f1'] - lo['f1'])
    for name in cases:
        print(f"f_{name}_mhz = {res[name][0]['f_hz'] / 1e6:.5g}")
    dv = (res['v189'][0]['f_hz'] - res['v171'][0]['f_hz'])
    dt = (res['tm40'][0]['f_hz'] - res['t125'][0]['f_hz'])
    print(f"fine1_step_mhz = {step / 1e6:.4g}")
    print(f"drift_supply_pct = {dv / f0 * 100:.4g}")
    print(f"drift_temp_pct = {dt / f0 * 100:.4g}")
    print(f"drift_supply_fine1_steps = {dv / step:.4g}")
    print(f"drift_temp_fine1_steps = {dt / step:.4g}")
    return 0


if __name__ == '__main__':
    sys.exit(main())

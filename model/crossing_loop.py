#!/usr/bin/env python3
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import fit_table  # noqa: E402
import loop_linear  # noqa: E402
import trim_table  # noqa: E402


def crossing_params(base, icp16_ua, icp63_ua, r_eff_kohm, cr_ff, kvp800_mhz_per_v):
    """Loop parameters of a corner whose pump and ring gain were measured, the rest taken from base."""
    fit = dict(base, icp16_ua=icp16_ua, icp63_ua=icp63_ua, r_eff_kohm=r_eff_kohm, cr_ff=cr_ff,
               kvp_800_mhz_per_v=kvp800_mhz_per_v)
    return trim_table.loop_params(fit)


def over_n(p, bands_at, code_at=trim_table.table_code, ns=trim_table.NS):
    """The loop's figures (loop_linear.analyse, with "band" added) at each N and each band that
    bands_at(N) says the band search may place there, with the code that code_at(N, band) gives."""
    rows = []
    for n in ns:
        for band in bands_at(n):
            rows.append(dict(loop_linear.analyse(n, code_at(n, band), p), band=band))
    return rows


def worst(rows):
    """The least and largest bandwidth (MHz) and the least phase margin (deg) of over_n's rows.
    Raises ValueError when there is no row or the model gives no bandwidth or margin at one."""
    if not rows:
        raise ValueError("no loop figures")
    lost = [r["N"] for r in rows if not (math.isfinite(r["bw_MHz"]) and math.isfinite(r["pm_deg"]))]
    if lost:
        raise ValueError("the model gives no bandwidth or phase margin at N %s" % lost)
    bws = [r["bw_MHz"] for r in rows]
    return {"bw_min_mhz": min(bws), "bw_max_mhz": max(bws), "pm_min_deg": min(r["pm_deg"] for r in rows)}


def kvp_ratio(crossing, corner):
    """K_vp at a crossing over K_vp at its corner. Raises ValueError unless both are positive."""
    if not (crossing > 0 and corner > 0):
        raise ValueError("K_vp %g at the crossing and %g at the corner: a gain must be positive" % (crossing, corner))
    return crossing / corner


def main(argv=None):
    ap = argparse.ArgumentParser(description="Bandwidth and phase margin with the trim table's code, "
                                             "from a corner's measured pump and ring gain (model)")
    ap.add_argument("--like", choices=fit_table.CORNERS, required=True,
                    help="the corner fit that supplies what was not measured (the fine-2 step)")
    ap.add_argument("--icp16", type=float, required=True, help="pump current at code 16, uA")
    ap.add_argument("--icp63", type=float, required=True, help="pump current at code 63, uA")
    ap.add_argument("--r-eff", type=float, required=True, help="load on vp at vrep, kOhm")
    ap.add_argument("--cr", type=float, required=True, help="ripple capacitance on vp, fF")
    ap.add_argument("--kvp800", type=float, required=True, help="K_vp brought to 800 MHz, MHz/V")
    ap.add_argument("--band", action="append", required=True, metavar="N:BAND",
                    help="the band placed at N (repeat)")
    args = ap.parse_args(argv)

    fits = fit_table.read()
    p = crossing_params(fits[args.like], args.icp16, args.icp63, args.r_eff, args.cr, args.kvp800)
    placed = {}
    for item in args.band:
        n, band = (int(x) for x in item.split(":"))
        placed.setdefault(n, []).append(band)
    print(f"{'N':>3} {'band':>4} {'code':>4} {'bw MHz':>7} {'PM deg':>7} {'fc MHz':>7}")
    for r in over_n(p, lambda n: placed[n], ns=sorted(placed)):
        print(f"{r['N']:3d} {r['band']:4d} {r['code']:4d} {r['bw_MHz']:7.2f} {r['pm_deg']:7.1f} {r['fc_MHz']:7.2f}")


if __name__ == "__main__":
    main()

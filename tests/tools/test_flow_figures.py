# flow_figures.py

from harness import CASES, figures, fails

FLOW = f"{CASES}/flow"


def flow(tmp_path, slow=f"{FLOW}/timing_slow.log", fast=f"{FLOW}/timing_fast.log",
         route=f"{FLOW}/route_drc.rpt", drc=f"{FLOW}/drc.lyrdb"):
    return ["flow_figures.py", "--timing", slow, fast, "--route-drc", route, "--klayout-drc", drc]


def timing(path, corner, setup, hold, slew=0, antenna=0):
    lines = [f"corner = {corner}", f"setup_slack_ns = {setup}", f"hold_slack_ns = {hold}",
             f"slew_violations = {slew}", "capacitance_violations = 0", "fanout_violations = 0",
             f"antenna_violations = {antenna}", "cells = 100", "cell_area_um2 = 1500.0"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_answer(tmp_path):
    # hold at fast is the worst; 2 routing, 1 KLayout, 1 antenna (same layout at both corners), 3 electrical
    result = figures(*flow(tmp_path))
    assert result["worst_slack_ns"] == -0.04
    assert result["violations"] == 7


def test_corner_order(tmp_path):
    result = figures("flow_figures.py", "--timing", f"{FLOW}/timing_fast.log", f"{FLOW}/timing_slow.log",
                     "--route-drc", f"{FLOW}/route_drc.rpt", "--klayout-drc", f"{FLOW}/drc.lyrdb")
    assert result["worst_slack_ns"] == -0.04


def test_worst_at_either_corner(tmp_path):
    # setup at slow worst, then hold at fast worst, each given in both orders
    for slow_values, fast_values, worst in (((-0.2, 0.3), (0.4, 0.1), -0.2), ((0.5, 0.3), (0.4, -0.15), -0.15)):
        slow = timing(tmp_path / "slow.log", "slow", *slow_values)
        fast = timing(tmp_path / "fast.log", "fast", *fast_values)
        for order in ((slow, fast), (fast, slow)):
            result = figures("flow_figures.py", "--timing", *order, "--route-drc", f"{FLOW}/route_drc.rpt",
                             "--klayout-drc", f"{FLOW}/drc.lyrdb")
            assert result["worst_slack_ns"] == worst


def test_clean_layout(tmp_path):
    # empty router report and density markers only
    route = tmp_path / "route.rpt"
    route.write_text("")
    drc = tmp_path / "drc.lyrdb"
    text = open(f"{FLOW}/drc.lyrdb").read().replace("'M2.b'", "'TM1.c/d'")
    drc.write_text(text)
    slow = timing(tmp_path / "slow.log", "slow", 0.3, 0.2)
    fast = timing(tmp_path / "fast.log", "fast", 0.6, 0.1)
    result = figures(*flow(tmp_path, slow=slow, fast=fast, route=route, drc=drc))
    assert result["violations"] == 0
    assert result["worst_slack_ns"] == 0.1


def test_missing_report(tmp_path):
    fails(*flow(tmp_path, route=tmp_path / "absent.rpt"), message="cannot read")
    fails(*flow(tmp_path, drc=tmp_path / "absent.lyrdb"), message="cannot read")


def test_missing_corner(tmp_path):
    fails("flow_figures.py", "--timing", f"{FLOW}/timing_slow.log", "--route-drc", f"{FLOW}/route_drc.rpt",
          "--klayout-drc", f"{FLOW}/drc.lyrdb", message="fast needed")


def test_garbled_inputs(tmp_path):
    # a timing run cut short, a word for a number, a truncated database, a report that is not the router's
    short = tmp_path / "short.log"
    short.write_text("\n".join(open(f"{FLOW}/timing_fast.log").read().splitlines()[:5]) + "\n")
    fails(*flow(tmp_path, fast=short), message="did not finish")

    word = tmp_path / "word.log"
    word.write_text(open(f"{FLOW}/timing_fast.log").read().replace("hold_slack_ns = -0.0400", "hold_slack_ns = inf?"))
    fails(*flow(tmp_path, fast=word), message="not a number")

    untimed = tmp_path / "untimed.log"
    untimed.write_text(open(f"{FLOW}/timing_fast.log").read().replace("setup_slack_ns = 0.5500", "setup_slack_ns = 1e+30"))
    fails(*flow(tmp_path, fast=untimed), message="no path was timed")

    truncated = tmp_path / "truncated.lyrdb"
    truncated.write_text(open(f"{FLOW}/drc.lyrdb").read()[:600])
    fails(*flow(tmp_path, drc=truncated), message="not a complete KLayout report")

    other = tmp_path / "other.rpt"
    other.write_text("Number of violations = 3\n")
    fails(*flow(tmp_path, route=other), message="not a router report")

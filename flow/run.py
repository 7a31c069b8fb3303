#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
CORES = "2"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# Every session extracts its own corner's RC from the routed database.
EXTRACT = """
read_liberty {lib}
read_db {odb}
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
"""

# Drivers without a net (dummy clock loads, unused tie outputs) are the only ones allowed to lack parasitics.
TIMING = EXTRACT + """
read_sdc {sdc}
set_propagated_clock [all_clocks]

with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name == "" || [string match "Found *" $name]}} continue
  set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
  if {{[llength [get_pins -quiet $name]] != 1 || ($net != "" && $net != "NULL")}} {{ incr unannotated }}
}}
puts "figure unannotated $unannotated"

with_output_to_variable problems {{ check_setup -verbose }}
set problems [string trim $problems]
puts "figure setup_problems [expr {{$problems == "" ? 0 : [llength [split $problems "\\n"]]}}]"

puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"
puts "figure period [get_property [get_clocks clk] period]"

# Every output is launched at the falling edge. The timer's own calls give seconds.
set fall [lindex [[get_clocks clk] waveform] 1]
set delay -1
foreach end [find_timing_paths -to [all_outputs] -path_delay max -group_path_count 1000 -endpoint_path_count 1] {{
  set delay [expr {{max($delay, ([$end data_arrival_time] - $fall) * 1e9)}}]
}}
puts "figure output_delay $delay"

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -fields {{slew cap fanout}} > {report}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> {report}
"""

# Once READY gates CCLK low the controller only leaks: every activity is zero, CLK held low and PGOOD high.
POWER = EXTRACT + """
set_power_activity -global -density 0
set_power_activity -input -density 0
set_power_activity -input_ports [get_ports clk] -density 0 -duty 0
set_power_activity -input_ports [get_ports pgood] -density 0 -duty 1
report_power -digits 4 > {report}
with_output_to_variable power {{ report_power -digits 4 }}
regexp {{\\nTotal\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)}} $power -> internal switching leakage
puts "figure internal $internal"
puts "figure switching $switching"
puts "figure leakage $leakage"
"""


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-40:]), file=sys.stderr)
    sys.exit(1)


def make(*arguments):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def flow_variable(name):
    result = make("-s", f"print-{name}")
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode or not match:
        fail(f"the flow does not give {name}")
    return match.group(1).split()


def session(name, template, **fields):
    script = WORK / f"{name}.tcl"
    log = WORK / f"{name}.log"
    script.write_text(template.format(odb=odb, spef=WORK / f"{name}.spef", sdc=SDC, report=WORK / f"{name}.rpt", **fields))
    with log.open("w") as out:
        status = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", CORES, "-exit", str(script)],
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        fail(f"openroad {name} session failed", log)
    figures = {}
    for line in log.read_text().splitlines():
        if line.startswith("figure "):
            parts = line.split()
            try:
                figures[parts[1]] = float(parts[2])
            except (IndexError, ValueError):
                fail(f"unparsed line in {log}: {line}")
    return figures, log


def corner_timing(name, libraries, rc):
    if len(libraries) != 1:
        fail(f"{name} corner needs exactly one Liberty file, got {libraries}")
    figures, log = session(name, TIMING, lib=libraries[0], rc=rc, rules=pdk / RULES.format(rc))
    for key in ("unannotated", "setup_problems", "setup", "hold", "period", "output_delay"):
        if key not in figures:
            fail(f"{name}: no {key} in {log}", log)
    if figures["unannotated"] or figures["setup_problems"]:
        fail(f"{name}: unannotated nets or check_setup problems, see {log}", log)
    if max(abs(figures["setup"]), abs(figures["hold"])) > 1e6 or figures["output_delay"] < 0:
        fail(f"{name}: no constrained paths", log)
    return figures


if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
    fail("FLOW_HOME and PDK_ROOT must be set")
pdk = Path(os.environ["PDK_ROOT"])

# FLOW
shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)
flow_log = WORK / "flow.log"
result = make("finish")
flow_log.write_text(result.stdout + result.stderr)
if result.returncode:
    fail("the flow failed", flow_log)

results = Path(flow_variable("RESULTS_DIR")[0])
logs = Path(flow_variable("LOG_DIR")[0])
reports = Path(flow_variable("REPORTS_DIR")[0])
odb = results / "6_final.odb"
if not odb.exists():
    fail(f"no {odb}")

# ROUTING
# The router's metric and its last report must agree.
metrics = logs / "5_2_route.json"
drc_report = reports / "5_route_drc.rpt"
if not metrics.exists() or not drc_report.exists():
    fail(f"no {metrics} or {drc_report}")
route_violations = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
reported = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.M))
if not isinstance(route_violations, int) or route_violations != reported:
    fail(f"router metric {route_violations} against {reported} violations in {drc_report}")

# TIMING
slow = corner_timing("slow", flow_variable("SLOW_LIB_FILES"), "max")
fast = corner_timing("fast", flow_variable("FAST_LIB_FILES"), "min")

# LEAKAGE AFTER READY
power, power_log = session("typical", POWER, lib=flow_variable("LIB_FILES")[0], rc="nom", rules=pdk / RULES.format("nom"))
if set(power) != {"internal", "switching", "leakage"}:
    fail(f"no power total in {power_log}", power_log)
if power["internal"] or power["switching"] or power["leakage"] <= 0:
    fail(f"the clock is not held in {power_log}", power_log)

print(f"route_violations = {route_violations}")
print(f"worst_slack_slow_ns = {min(slow['setup'], slow['hold']):.4f}")
print(f"worst_slack_fast_ns = {min(fast['setup'], fast['hold']):.4f}")
print(f"output_delay_slow_ns = {slow['output_delay']:.4f}")
print(f"energy_per_read_pj = {power['leakage'] * slow['period'] * 1e3:.4g}")

import json
import os
import sys

from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError, NgSpiceShared
from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

from charlib.characterizer import run
from charlib.characterizer.TestManager import SequentialTestManager, TestManager

from recap.charlib_run.output import NOTES, command_failed, measure_values

LIMIT = int(os.environ["RECAP_CHARLIB_RUNS"])
OSDI = os.environ["RECAP_CHARLIB_OSDI"]
LOG = os.environ["RECAP_CHARLIB_LOG"]
log = {"runs": [], "capacitance": [], "points": []}

original_init = NgSpiceShared.__init__
original_command = NgSpiceShared.exec_command
original_run = NgSpiceSharedCircuitSimulator._run
original_capacitance = TestManager._run_input_capacitance
original_delay = SequentialTestManager._run_delay


def save():
    with open(LOG, "w") as handle:
        json.dump(log, handle, indent=1)


# ONE THREAD AND THE KIT'S OSDI

def init(self, *args, **kwargs):
    original_init(self, *args, **kwargs)
    self.exec_command("set num_threads=1")
    self.exec_command(f"osdi {OSDI}")


# NOTES ON STDERR

def command(self, text, join_lines=True):
    try:
        return original_command(self, text, join_lines)
    except NgSpiceCommandError:
        if command_failed(self._error_in_stdout, self._stderr):
            raise
    return self.stdout if join_lines else self._stdout


# COUNTED RUNS AND THEIR MEASURES

def counted_run(self, analysis_method, *args, **kwargs):
    if len(log["runs"]) >= LIMIT:
        raise RuntimeError(f"the comparison's limit of {LIMIT} ngspice runs is reached")
    log["runs"].append({"analysis": analysis_method, "title": self.circuit.title})
    save()
    try:
        analysis = original_run(self, analysis_method, *args, **kwargs)
    except Exception as error:
        lines = [line for line in self.ngspice._stdout + self.ngspice._stderr if not line.startswith(NOTES)]
        log["runs"][-1]["error"] = [f"{type(error).__name__}: {error}", *lines[-12:]]
        save()
        raise

    # PySpice 1.5 leaves the measures out of its analysis, so they are read from ngspice's own lines
    found = measure_values(self.ngspice._stdout, [str(measure.parameters[1]) for measure in self._measures])
    analysis._internal_parameters.update(found)
    log["runs"][-1]["measures"] = found
    save()
    return analysis


# CHARLIB'S OWN FIGURES BEFORE FORMATTING

def capacitance(self, settings, target_pin):
    value = original_capacitance(self, settings, target_pin)
    log["capacitance"].append({"cell": self.cell.name, "pin": target_pin, "farad": float(value)})
    save()
    return value


def delay(self, settings, harness, slew, load, trial_name):
    first = len(log["runs"])
    log["current"] = {"cell": self.cell.name, "harness": harness.short_str(), "slew": slew, "load": load}
    save()
    result = original_delay(self, settings, harness, slew, load, trial_name)
    log["points"].append({"cell": self.cell.name, "harness": harness.short_str(), "slew": slew, "load": load,
                          "runs": len(log["runs"]) - first, "measures": log["runs"][-1].get("measures", {})})
    save()
    return result


NgSpiceShared.__init__ = init
NgSpiceShared.exec_command = command
NgSpiceSharedCircuitSimulator._run = counted_run
TestManager._run_input_capacitance = capacitance
SequentialTestManager._run_delay = delay
save()
sys.argv = ["charlib", *sys.argv[1:]]
run.main()

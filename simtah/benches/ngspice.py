"""ngspice runs of the benches."""

import os
import subprocess

# Clock library, from the project's root
CLOCK_LIBRARY = "build/clock/tah_clock.so"

# Variables that signoff sets for a command bench and for a post script
COMMAND_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
POST_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_VDD")

# ngspice's messages of a run that did not finish
FAILURES = ("Timestep too small", "simulation(s) aborted", "could not load")


def signoff_environment(names):
    """Return the values of the variables names, in their order.

    Raises ValueError naming every variable that is not set.
    """
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} must be set")
    return tuple(os.environ[name] for name in names)


def check_clock_library(root):
    """Raise ValueError when the clock library is not built under root."""
    clock = os.path.join(root, CLOCK_LIBRARY)
    if not os.path.isfile(clock):
        raise ValueError(f"the clock library {clock} is missing; run make clock")


def check_operating_point(text, source):
    """Raise ValueError when the ngspice log text shows the fallback to the transient operating point.

    That fallback runs a transient of a fixed length from a start of its
    own, so the state it leaves depends on its settings and is not an
    operating point of the circuit.
    """
    if "transient op started" in text.lower():
        raise ValueError(f"ngspice found no operating point and fell back to its transient operating "
                         f"point, see {source}")


def run_ngspice(folder, deck, log_name):
    """Run deck in folder with its log in log_name; raise ValueError when the run fails or stops early."""
    log_path = os.path.join(folder, log_name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    with open(log_path) as log:
        text = log.read()
    if status:
        raise ValueError(f"ngspice exited with status {status}, see {log_path}")
    for message in FAILURES:
        if message.lower() in text.lower():
            raise ValueError(f"ngspice reported '{message}', see {log_path}")
    check_operating_point(text, log_path)

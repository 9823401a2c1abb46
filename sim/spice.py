"""ngspice runs in the run folder, each log checked for errors."""
import re
import subprocess

# operating-point retries, in order
CONTINUATIONS = ("", "gminsteps=0", "rshunt=1e8")

# We fail a run only on lines that start with "Error" or name a time-step failure or an abort,
# because node names such as xerror.sump appear in every operating-point listing.
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation interrupted.*|.*aborted.*)$")


class SimulationError(RuntimeError):
    pass


def deck_text(setup, name, option, body, first=""):
    """A deck around body. `first` goes ahead of the corner's header, for commands ngspice takes only once."""
    first = f"{first}\n" if first else ""
    return f"* anolat: {name}\n{first}.include {setup.header}\n.include {setup.netlist}\n{option}\n{body}\n.end\n"


def run(setup, name, body, shunt=None, continuations=CONTINUATIONS):
    """Run one deck in the run folder and return its log. An error in the log raises SimulationError.

    With a shunt, a deck whose operating point fails is run again with the next continuation."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    for options in continuations if shunt else (None,):
        option = f".option rshunt={shunt:g} {options}".rstrip() if shunt else "* no shunt"
        deck.write_text(deck_text(setup, name, option, body))
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, stdout=out, stderr=subprocess.STDOUT,
                                  env=setup.environment)
        text = log.read_text(errors="replace")
        if "operating point could not be simulated" not in text:
            break
        print(f"# {name}: no operating point with {option[1:]}")
    bad = FAILURE.search(text)
    if done.returncode != 0 or bad or "Doing analysis" not in text:
        raise SimulationError(f"ngspice {name} failed: {bad[0].strip() if bad else 'exit ' + str(done.returncode)}; "
                              f"see {log}")
    return text


def figures(text):
    """Every `name = number` line of a log."""
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


class Session:
    """One ngspice process fed its commands through a pipe, so that a search can choose each step from the last.

    A transient is paused with `stop when time > T` and continued with `resume`. ngspice reports each
    pause as an interrupted simulation, which we do not count as a failure."""

    MARK = "@@session_ready"

    def __init__(self, setup, name, body, first=""):
        self.name = name
        self.deck = setup.folder / f"{name}.sp"
        self.log_path = setup.folder / f"{name}.log"
        self.deck.write_text(deck_text(setup, name, "* no shunt", body, first))
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=setup.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=setup.environment)
        self.send("set noaskquit")

    def send(self, *commands):
        """Run the commands and return what ngspice printed; an error line or an early exit fails the session."""
        for command in commands + (f"echo {self.MARK}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice {self.name} ended during {commands[-1]!r}; see {self.log_path}")
        text = "".join(lines)
        bad = [match[0] for match in FAILURE.finditer(text) if "simulation interrupted" not in match[0]]
        if bad:
            self.log.flush()
            raise SimulationError(f"ngspice {self.name} failed: {bad[0].strip()}; see {self.log_path}")
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice {self.name} exited with {code}; see {self.log_path}")

"""One live ngspice session (pipe mode) that the characteriser drives command by command.

The kit's OSDI models are loaded once when the session starts; each cell's bench is `source`d
into it (its model cards are parsed then, about 0.1 s a cell), and every table point is an
`alter` of sources and loads followed by one `tran` and its `meas` lines: no re-start, no
`reset`. Because Python sees each result before it sends the next command, searches (setup,
hold, pulse width) and window retries run inside the same session.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

from .. import pdk as _pdk
from .. import spice as _spice
from ..errors import FimoraError

_SENTINEL = "@@FIMORA_DONE@@"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^(\w+)\s+=\s+({_NUM})", re.M)
_FATAL = re.compile(r"(?im)^(?!.*measure)(?!.*failed!).*(error|could not find|singular matrix|"
                    r"timestep too small|unknown subckt|no such vector|too many args).*$")


class Session:
    def __init__(self, workdir: Path, pdk=None, log: bool = False):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(_spice.spiceinit(pdk))
        env = dict(os.environ, PDK_ROOT=str(_pdk.kit(pdk).parent), PDK=_pdk.PDK_NAME,
                   OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen([_pdk.tool("ngspice"), "-p"], cwd=self.workdir, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.seconds = 0.0        # wall time spent waiting on ngspice
        self.trans = 0            # transient analyses run
        self._log = open(self.workdir / "session.log", "w") if log else None
        self.cmd("set ngbehavior=hsa\nset noaskquit")

    def cmd(self, text: str, check: bool = True) -> str:
        if self.proc.poll() is not None:
            raise FimoraError(f"ngspice session ended (status {self.proc.returncode}); see {self.workdir}")
        t0 = time.perf_counter()
        self.proc.stdin.write(text.rstrip("\n") + f"\necho {_SENTINEL}\n")
        self.proc.stdin.flush()
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise FimoraError(f"ngspice session died while running:\n{text[:300]}\n"
                                  + "".join(lines[-20:]))
            if line.strip() == _SENTINEL:
                break
            lines.append(line)
        self.seconds += time.perf_counter() - t0
        out = "".join(lines)
        if self._log:
            self._log.write(text + "\n----\n" + out + "\n====\n")
        if check:
            m = _FATAL.search("\n".join(l for l in lines if not l.startswith("ngspice ")))
            if m and "warning" not in m.group(0).lower():
                raise FimoraError(f"ngspice: {m.group(0).strip()} (in {self.workdir})")
        return out

    def source(self, deck: str, name: str) -> str:
        path = self.workdir / f"{name}.sp"
        path.write_text(deck)
        return self.cmd(f"source {path.name}")

    @staticmethod
    def measures(out: str) -> dict:
        return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except Exception:
                self.proc.kill()
                self.proc.wait()
        if self._log:
            self._log.close()

    def kill(self):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if exc[0] is None:
            self.close()
        else:
            self.kill()

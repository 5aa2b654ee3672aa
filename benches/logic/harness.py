"""Verilated pll_ctrl driven edge by edge."""

import ctypes
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / name for name in ("pll_ctrl.sv", "pll_sync.sv", "pll_reset_sync.sv", "mash.sv")]
HARNESS = ROOT / "benches" / "logic" / "harness.cpp"
PORTS = ("clk_ref", "rst_n", "div_clk", "vtune_lo", "vtune_hi", "addr", "wdata", "wr",
         "rdata", "en", "bank", "hold", "icp", "trim", "p", "locked", "lol", "cal_fail")
INDEX = {name: index for index, name in enumerate(PORTS)}


class BuildError(RuntimeError):
    pass


def run_step(command, log, cwd):
    """Run one build step and raise BuildError with its log's tail when it fails."""
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(str(part) for part in command) + "\n")
        stream.flush()
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BuildError(f"{command[0]} failed:\n" + "\n".join(tail))


def build(directory):
    """Verilate the RTL and link it with the harness into a shared library; returns its path.

    Verilator's make refuses a folder whose path has a space, so the objects are built in a
    temporary folder and only the library and the log are kept in directory.
    """
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    log = directory / "build.log"
    log.write_text("")
    library = directory / "libpll_ctrl.so"
    with tempfile.TemporaryDirectory(prefix="pll_ctrl_") as scratch:
        if " " in scratch:
            raise BuildError(f"the temporary folder {scratch!r} has a space: set TMPDIR to one without")
        objects = Path(scratch) / "obj"
        built = Path(scratch) / library.name

        # verilate on one core, no host-specific code
        run_step(["verilator", "--cc", "--build", "-j", "1", "--Mdir", str(objects), "-CFLAGS", "-fPIC -O1",
                  "--top-module", "pll_ctrl", *map(str, RTL)], log, scratch)

        # link the harness
        include = subprocess.run(["verilator", "--getenv", "VERILATOR_ROOT"], capture_output=True, text=True,
                                 check=True).stdout.strip() + "/include"
        run_step(["g++", "-shared", "-fPIC", "-O1", "-o", str(built), str(HARNESS), f"-I{objects}",
                  f"-I{include}", f"-I{include}/vltstd", str(objects / "Vpll_ctrl__ALL.a"),
                  str(objects / "libverilated.a"), "-pthread", "-latomic"], log, scratch)
        shutil.copyfile(built, library)
    return library


class Logic:
    """One instance of the verilated logic. Every set evaluates the model at once."""

    def __init__(self, library):
        self.lib = ctypes.CDLL(os.fspath(library))
        self.lib.harness_new.restype = ctypes.c_void_p
        self.lib.harness_delete.argtypes = [ctypes.c_void_p]
        self.lib.harness_set.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_uint]
        self.lib.harness_get.argtypes = [ctypes.c_void_p, ctypes.c_int]
        self.lib.harness_get.restype = ctypes.c_uint
        self.lib.harness_divided_edge.argtypes = [ctypes.c_void_p]
        self.handle = self.lib.harness_new()

    def close(self):
        if self.handle:
            self.lib.harness_delete(self.handle)
            self.handle = None

    def set(self, port, value):
        self.lib.harness_set(self.handle, INDEX[port], int(value))

    def get(self, port):
        return self.lib.harness_get(self.handle, INDEX[port])

    def divided_edge(self):
        self.lib.harness_divided_edge(self.handle)

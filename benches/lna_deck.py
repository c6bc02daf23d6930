import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

CIRCUIT = """
.include {lna}
.option itl1=100000
vdd vdd 0 {{vdd}}
vvcml vcml_src 0 0.38
rvcml vcml_src vcml 1k
xmref iref iref vdd vdd sg13_lv_pmos w=8u l=4u ng=1
iref iref 0 1u
xmlna ib_lna iref vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xmhpref irefhp irefhp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
irefhp irefhp 0 0.1u
xmhp ib_hp irefhp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
vinp sp 0 dc 0.05 ac 0.5
vinn sn 0 dc 0 ac -0.5
rsp sp ep 10k {noisy}
cep ep inp 1n
rep ep inp 100meg {noisy}
rsn sn en 10k {noisy}
cen en inn 1n
ren en inn 100meg {noisy}
vt0 t0 0 {t0}
vt1 t1 0 {t1}
vt2 t2 0 {t2}
vt3 t3 0 {t3}
xhp vdd 0 ib_hp vdd vcml t0 t1 t2 t3 biasp biasn hp_bias
xlna vdd 0 inp inn outp outn vcml ib_lna 0 biasp biasn lna
rload outp outn 50meg {noisy}
.nodeset v(xlna.xp)=0.38 v(xlna.xn)=0.38 v(outp)=0.38 v(outn)=0.38
.nodeset v(xlna.mp1)=0.38 v(xlna.mp2)=0.38 v(xlna.mn1)=0.38 v(xlna.mn2)=0.38
{element_nodesets}
.nodeset v(xlna.xota.tail)=0.9 v(xlna.xota.f1)=0.2 v(xlna.xota.f2)=0.2 v(xlna.xota.t1)=0.9 v(xlna.xota.t2)=0.9
.nodeset v(xlna.xota.cms)=0.64 v(xlna.xota.cmx)=0.64 v(xlna.xota.ct1)=0.83 v(xlna.xota.ct2)=0.83
.nodeset v(biasp)=0.95 v(biasn)=0.45 v(xhp.vpr)=0.27
"""


class SimulationError(RuntimeError):
    pass


def header(temp=None, vdd=None):
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER does not name a file")
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("header has no single .param vdd line")
    return text


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST does not name a file")
    text = Path(path).read_text()
    for cell in ("lna_ota", "lna_caps", "pseudo_res", "hp_bias", "settle_switch"):
        if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", text):
            raise SimulationError(f"{path} lacks subcircuit {cell}")
    return text


def circuit(code, noisy=True, vdd="{vdd}"):
    bits = [vdd if code >> k & 1 else "0" for k in range(4)]
    nodesets = "\n".join(
        f".nodeset v(xlna.x{e}.m)=0.38 v(xlna.x{e}.s)=0.8 v(xlna.x{e}.t)=0.38 v(xlna.x{e}.g)=0.27"
        for e in ("rp1", "rp2", "rp3", "rn1", "rn2", "rn3"))
    return CIRCUIT.format(lna=ROOT / "spice" / "lna.sp", t0=bits[0], t1=bits[1], t2=bits[2], t3=bits[3],
                          noisy="" if noisy else "noisy=0", element_nodesets=nodesets)


def run(name, text):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {osdi / name_}" for name_ in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for bad in ("Transient op", "Error", "error:", "doAnalyses", "aborted"):
        if bad in log:
            raise SimulationError(f"{name}: '{bad}' in the log, see {folder / (name + '.log')}")
    return log

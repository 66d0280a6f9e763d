#!/usr/bin/env python3
"""taygeta-sense: the `model` bench (a command bench of signoff/taygeta.toml).

Runs the block decks of benches/model/ through signoff's $SIGNOFF_HEADER (models, corner,
temperature, vdd) and $SIGNOFF_NETLIST (the cells, the core extracted once drawn), takes the
column model's parameters from them, writes those to $SIGNOFF_DIR/model_params.svh and its
tables, runs the model (model/column.sv, model/tb_column.sv) under Icarus, and runs the
transistor read (benches/read.sp, unchanged but for a few measures appended) beside the blocks.
Prints the figures as name = value; exits non-zero when any simulation, parse or step fails.

    dvsa_error_pct   the larger over the two data of |dV_SA model - dV_SA transistors| /
                     dV_SA transistors, in %, on the first read of each datum of the transistor
                     read (op 1, a 1; op 4, a 0), the model given the level that the cell held
                     as that read's wordline rose
    model_dvsa0_mv, model_dvsa1_mv   the model's own signal of each datum, the lowest over the
                     128-row patterns (its own written levels)
The rest (parameters, the transistor figures, the model's bit errors and VPP) for the record.
At most two ngspice processes at once: the read, and one block deck at a time.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise Failed(f"${name} is not set: run through signoff (signoff sim ... model)")
    return value


DIR = Path(env("SIGNOFF_DIR"))
HEADER = Path(env("SIGNOFF_HEADER"))
NETLIST = Path(env("SIGNOFF_NETLIST"))


def inline(path, seen=()):
    """A deck's lines with its .include files written out (paths from the project's root)."""
    out = []
    for line in (ROOT / path).read_text().split("\n"):
        m = re.match(r"(?i)^\.include\s+\"?([^\s\"]+)\"?\s*$", line)
        if m and not m[1].startswith("/"):
            if m[1] in seen:
                raise Failed(f"{path}: {m[1]} includes itself")
            out += inline(m[1], seen + (m[1],))
        else:
            out.append(line)
    return out


def flat_cells():
    """Cells of the netlist with no subcircuit inside (extracted): their inner paths lose a level."""
    text = NETLIST.read_text()
    flat = []
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        if not re.search(r"(?im)^x\S*\s.*\s(cell1t1c|bctp|sa)\s*$", body):
            flat.append(name.lower())
    return flat


FLAT = None


def compose(name, deck, params=None, seed=None, extra_control=""):
    """Write DIR/name.sp: the deck's title, the seed, signoff's header and netlist, the body."""
    global FLAT
    if FLAT is None:
        FLAT = flat_cells()
    lines = inline(deck)
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if params:
        cards = "\n".join(f".param {k}={v:.9g}" for k, v in params.items())
        body = re.sub(r"(?im)^\.control\b", cards + "\n.control", body, count=1)
    if extra_control:
        at = body.lower().rfind("\n.endc")
        if at < 0:
            raise Failed(f"{deck}: no .endc to append to")
        body = body[:at] + "\n" + extra_control + body[at:]
    if "core" in FLAT:
        # xcore.xcell.sn -> xcore.xcell_sn in an extracted core, as signoff does for decks
        body = re.sub(r"(?i)(?<![\w.])(xcore\.)((?:x[\w\[\]]*\.)+)",
                      lambda m: m[1] + m[2].replace(".", "_"), body)
    head = [lines[0]]
    if seed is not None:
        # before the header: ngspice keeps the first seed option
        head.append(f".option seed={seed}")
    head += [f".include {HEADER}", f".include {NETLIST}"]
    path = DIR / f"{name}.sp"
    path.write_text("\n".join(head) + "\n" + body + "\n")
    return path


ERRORS = re.compile(r"(?im)^(?:error|.*\berror:|.*fatal).*$|^.*(?:singular matrix|timestep too small).*$")


def start(name, deck, **kw):
    path = compose(name, deck, **kw)
    log = open(DIR / f"{name}.log", "w")
    t0 = time.time()
    proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=DIR, stdout=log, stderr=subprocess.STDOUT)
    RUNNING.append(proc)
    return (name, proc, log, t0)


def finish(job):
    name, proc, log, t0 = job
    rc = proc.wait()
    log.close()
    text = (DIR / f"{name}.log").read_text(errors="replace")
    errors = [line for line in ERRORS.findall(text) if "warning" not in line.lower()]
    if rc != 0 or errors:
        raise Failed(f"ngspice {name}: exit {rc}; {errors[:2]} (see {DIR}/{name}.log)")
    values = {k.lower(): float(v) for k, v in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}
    WALL[name] = time.time() - t0
    return values, text


WALL = {}
RUNNING = []  # ngspice processes started here: ended if the bench stops on a failure


def run(name, deck, **kw):
    return finish(start(name, deck, **kw))


def need(values, keys, where):
    missing = [k for k in keys if k not in values or not math.isfinite(values[k])]
    if missing:
        raise Failed(f"{where}: no value for {', '.join(missing)}")
    return [values[k] for k in keys]


def q_grid(deck):
    text = (ROOT / deck).read_text()
    vs = re.search(r"(?m)^foreach vs ((?:\S+ ?)+)$", text)
    dc = re.search(rf"(?m)^\s*dc vd ({NUMBER}) ({NUMBER}) ({NUMBER}) vg ({NUMBER}) ({NUMBER}) ({NUMBER})", text)
    if not vs or not dc:
        raise Failed(f"{deck}: its sweep lines are not where the script reads them")
    s = [float(x) for x in vs[1].split()]
    d0, d1, dd, g0, g1, dg = map(float, dc.groups())
    nd, ng = round((d1 - d0) / dd) + 1, round((g1 - g0) / dg) + 1
    ds = s[1] - s[0]
    if any(abs(b - a - ds) > 1e-9 for a, b in zip(s, s[1:])):
        raise Failed(f"{deck}: source levels not evenly spaced")
    return dict(S0=s[0], DS=ds, NS=len(s), G0=g0, DG=dg, NG=ng, D0=d0, DD=dd, ND=nd)


def fit_csa(v, c, vbst):
    """C_SA = C_dep + (C_inv - C_dep) / (1 + exp(-(V - V_BST - V_T) / W)): least squares, the
    two levels linear for each (V_T, W) of a grid."""
    best = None
    for vt in np.arange(0.2, 1.6, 0.005):
        for w in np.arange(0.02, 0.4, 0.005):
            s = 1.0 / (1.0 + np.exp(-(v - vbst - vt) / w))
            a = np.vstack([np.ones_like(v), s]).T
            coef, *_ = np.linalg.lstsq(a, c, rcond=None)
            err = float(np.sum((a @ coef - c) ** 2))
            if best is None or err < best[0]:
                best = (err, vt, w, coef[0], coef[0] + coef[1])
    _, vt, w, cdep, cinv = best
    model = cdep + (cinv - cdep) / (1.0 + np.exp(-(v - vbst - vt) / w))
    return dict(VT_BC=vt, W_BC=w, C_DEP=cdep, C_INV=cinv), float(np.max(np.abs(model - c)))


READ_EXTRA = """
* model bench: the first read of each datum (op 1 a 1, op 4 a 0): the stored level as the
* wordline command rises, the sa-node differential at the sae edge, the rails as psg rises
let mbfail = 0
foreach mk 1 4
  let mt0 = tstart[$mk + 1]
  let mtw = -1
  let mtp = -1
  let mts = -1
  let mvsn = -1
  let mdsa = 1e4
  let mvbp = -1
  let mvps = -1
  let mvsa = -1
  let mta = mt0 + 1e-9
  let mtb = mt0 + 2e-9
  meas tran mtw when v(wl_c)=$&vh rise=1 td=$&mta
  meas tran mtp when v(psg_c)=$&vh rise=1 td=$&mtb
  if ( mtw > 0 ) & ( mtp > 0 )
    meas tran mts when v(sae)=$&vh rise=1 td=$&mtp
    meas tran mvsn find v(xcore.xcell.sn) at=$&mtw
    meas tran mvbp find v(vblp) at=$&mtp
    meas tran mvps find v(xcol.vpsg) at=$&mtp
    meas tran mvsa find v(xcore.sa) at=$&mtp
  end
  if mts > 0
    meas tran mdsa find dsa at=$&mts
  end
  if ( mtw < 0 ) | ( mtp < 0 ) | ( mts < 0 ) | ( mvsn < -0.5 ) | ( abs(mdsa) > 1e3 ) | ( mvbp < 0 ) | ( mvps < 0 ) | ( mvsa < 0 )
    let mbfail = mbfail + 1
  else
    let mdsam = mdsa*1e3
    echo "mb_vsn_op$mk = $&mvsn"
    echo "mb_dsa_op$mk = $&mdsam"
    echo "mb_vblp_op$mk = $&mvbp"
    echo "mb_vpsg_op$mk = $&mvps"
    echo "mb_vsa_psg_op$mk = $&mvsa"
  end
end
if mbfail > 0
  echo "model bench: $&mbfail of its read measures failed"
  quit 1
end
"""


def main():
    t_start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    figures = {}

    # the transistor read, beside the block decks (the longest part)
    read_job = start("read", "benches/read.sp", extra_control=READ_EXTRA)

    # Q's table
    grid = q_grid("benches/model/q.sp")
    (DIR / "q.dat").unlink(missing_ok=True)
    run("q", "benches/model/q.sp")
    qd = np.loadtxt(DIR / "q.dat")
    if qd.ndim != 2 or len(qd) != grid["NS"] * grid["NG"] * grid["ND"]:
        raise Failed(f"q.dat holds {len(qd)} rows, not {grid['NS'] * grid['NG'] * grid['ND']}")
    np.savetxt(DIR / "q_table.txt", qd[:, 1], fmt="%.6e")

    # the pump and the rails
    pump, _ = run("pump", "benches/model/pump.sp")
    vpp_reg, dvpp, rrec, vblp, vpsg = need(pump, ["vpp_reg_v", "vpp_sag_v", "vpp_rec_vpns", "vblp_v", "vpsg_v"], "pump")
    (top_ns,) = need(pump, ["t_op_ns"], "pump")

    # C_SA against V_SA, BST at its high level (the VBLP rail)
    _, text = run("csa", "benches/model/csa.sp", params={"vbst": vblp})
    pts = np.array([[float(a), float(b)] for a, b in re.findall(rf"(?m)^csa_pt ({NUMBER}) ({NUMBER})", text)])
    if len(pts) < 50:
        raise Failed("csa: too few points")
    csa, csa_err = fit_csa(pts[:, 0], pts[:, 1], vblp)
    np.savetxt(DIR / "csa_table.txt", pts, fmt="%.6e")

    # bitline, cell, access device
    cbl, text = run("cbl", "benches/model/cbl.sp", params={"vppx": vpp_reg})
    c_bl, c_blb, vt_a = need(cbl, ["c_bl_f", "c_blb_f", "vt_access_v"], "cbl")
    cs_pts = [float(x) for x in re.findall(rf"(?m)^c_s_at_\S+ = ({NUMBER})\s*$", text)]
    if len(cs_pts) != 3:
        raise Failed("cbl: no c_s")
    c_s = float(np.mean(cs_pts))

    # the rails through the read's wake, operation by operation
    rails, _ = run("rails", "benches/model/rails.sp", params={"cbl": c_bl, "cblb": c_blb})
    (nrail,) = need(rails, ["rail_ops"], "rails")
    nrail = int(nrail)
    rail_rows = [need(rails, [f"rail_vpsg_{k}", f"rail_vblp_{k}"], "rails") for k in range(nrail)]
    np.savetxt(DIR / "rails.txt", np.array(rail_rows), fmt="%.6e")

    # the boost and the psg line
    boost, _ = run("boost", "benches/model/boost.sp", params={"vppx": vpp_reg, "vblpx": vblp, "vpsgx": vpsg})
    vsa0, vcm, tps = need(boost, ["vsa0_v", "vsa_cm_v", "t_psg_v"], "boost")
    pw = np.loadtxt(DIR / "psg.dat")
    t, v = pw[:, 0], pw[:, 1]
    after = np.nonzero((t > tps) & (v < vblp))[0]
    if len(after) == 0:
        raise Failed("boost: the psg line never fell below vblp")
    tend = t[after[0]]
    dt = 10e-12
    ts = np.arange(tps, tend, dt)
    wave = np.interp(ts, t, v)
    np.savetxt(DIR / "psg_wave.txt", wave, fmt="%.6e")

    # the latch's offset, one run for each fixed seed
    seeds = list(range(1, 9))
    vos = []
    for seed in seeds:
        lat, _ = run(f"latch_s{seed}", "benches/model/latch.sp", params={"vcm": vcm}, seed=seed)
        vos += need(lat, ["vos_mv"], f"latch seed {seed}")
    vos_v = np.array(vos) * 1e-3
    np.savetxt(DIR / "vos.txt", vos_v, fmt="%.6e")

    t_op = top_ns * 1e-9
    params = dict(VDD=vdd, V_BLP=vblp, V_BST=vblp, V_PSG=vpsg, V_SA0=vsa0, C_S=c_s, C_BL=c_bl, C_BLB=c_blb,
                  VT_A=vt_a, VPP_REG=vpp_reg, DVPP_OP=dvpp, R_REC=rrec * 1e9, T_OP=t_op, PSG_DT=dt, **csa)
    lines = ["// written by scripts/model_bench.py from the block runs of the model bench",
             f"// corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V, {os.environ.get('SIGNOFF_TEMP')} C; run folder {DIR}"]
    lines += [f"localparam real {k} = {val:.9g};" for k, val in params.items()]
    lines += [f"localparam real Q_{k} = {grid[k]:.9g};" for k in ("S0", "DS", "G0", "DG", "D0", "DD")]
    lines += [f"localparam int Q_{k} = {grid[k]};" for k in ("NS", "NG", "ND")]
    lines += [f"localparam int PSG_N = {len(wave)};", f"localparam int VOS_N = {len(vos)};",
              f"localparam int RAIL_N = {nrail};"]
    lines += [f'localparam Q_FILE = "{DIR}/q_table.txt";', f'localparam PSG_FILE = "{DIR}/psg_wave.txt";',
              f'localparam VOS_FILE = "{DIR}/vos.txt";', f'localparam RAIL_FILE = "{DIR}/rails.txt";']
    (DIR / "model_params.svh").write_text("\n".join(lines) + "\n")

    # the transistor read
    tr, _ = finish(read_job)
    vsn1, dsa1, vsn0, dsa0 = need(tr, ["mb_vsn_op1", "mb_dsa_op1", "mb_vsn_op4", "mb_dsa_op4"], "read")
    dsa0 = -dsa0

    # the model
    exe = DIR / "tb_column"
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(DIR), "-o", str(exe),
                           str(ROOT / "model/column.sv"), str(ROOT / "model/tb_column.sv")],
                          capture_output=True, text=True)
    (DIR / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise Failed(f"iverilog: {comp.stderr.strip()[:400]}")
    t_model = time.time()
    sim = subprocess.run(["vvp", "-n", str(exe), f"+vsn1={vsn1:.6f}", f"+vsn0={vsn0:.6f}",
                          f"+reads={DIR}/model_reads.log"], capture_output=True, text=True, cwd=DIR)
    WALL["model"] = time.time() - t_model
    (DIR / "model.log").write_text(sim.stdout + sim.stderr)
    mv = {k.lower(): float(x) for k, x in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", sim.stdout)}
    if sim.returncode != 0 or "fatal" in (sim.stdout + sim.stderr).lower():
        raise Failed(f"vvp: exit {sim.returncode}; see {DIR}/model.log")
    ref1, ref0, own1, own0, berr, nreads, vppmin = need(
        mv, ["model_ref_dvsa1_mv", "model_ref_dvsa0_mv", "model_dvsa1_mv", "model_dvsa0_mv",
             "model_bit_errors", "model_reads", "model_vpp_min_v"], "model")
    if dsa1 <= 0 or dsa0 <= 0:
        raise Failed(f"the transistor read's signal has the wrong sign (op 1 {dsa1} mV, op 4 {dsa0} mV)")
    err1 = abs(ref1 - dsa1) / dsa1 * 100
    err0 = abs(ref0 - dsa0) / dsa0 * 100

    out = {
        "p_vdd_v": vdd, "p_vblp_v": vblp, "p_vpsg_v": vpsg, "p_vsa0_v": vsa0, "p_vsa_cm_v": vcm,
        "p_c_s_ff": c_s * 1e15, "p_c_bl_ff": c_bl * 1e15, "p_c_blb_ff": c_blb * 1e15,
        "p_c_inv_ff": csa["C_INV"] * 1e15, "p_c_dep_ff": csa["C_DEP"] * 1e15, "p_vt_bc_v": csa["VT_BC"],
        "p_w_bc_v": csa["W_BC"], "p_csa_fit_maxerr_ff": csa_err * 1e15,
        "p_iq_at_vpsg_ua": float(np.interp(vpsg, grid["G0"] + grid["DG"] * np.arange(grid["NG"]),
                                           qd[:, 1].reshape(grid["NS"], grid["NG"], grid["ND"])
                                           [round((vblp - grid["S0"]) / grid["DS"]), :,
                                            round((vsa0 - grid["D0"]) / grid["DD"])])) * 1e6,
        "p_vt_access_v": vt_a, "p_vpp_reg_v": vpp_reg, "p_vpp_sag_mv": dvpp * 1e3, "p_vpp_rec_mv_per_ns": rrec * 1e3,
        "p_psg_samples": len(wave), "p_psg_span_ns": (tend - tps) * 1e9,
        "p_vos_sigma_mv": float(np.std(vos, ddof=1)), "p_vos_mean_mv": float(np.mean(vos)), "p_vos_seeds": len(vos),
        "p_rail_ops": nrail, "p_rail_vpsg_op1_v": rail_rows[1][0], "p_rail_vblp_op1_v": rail_rows[1][1],
        "p_rail_vpsg_op4_v": rail_rows[4][0], "p_rail_vblp_op4_v": rail_rows[4][1],
        "p_rail_vpsg_last_v": rail_rows[-1][0], "p_rail_vblp_last_v": rail_rows[-1][1],
        "tr_vsn1_v": vsn1, "tr_vsn0_v": vsn0, "tr_dvsa1_op1_mv": dsa1, "tr_dvsa0_op4_mv": dsa0,
        "tr_vblp_op1_v": tr.get("mb_vblp_op1", float("nan")), "tr_vpsg_op1_v": tr.get("mb_vpsg_op1", float("nan")),
        "tr_vblp_op4_v": tr.get("mb_vblp_op4", float("nan")), "tr_vpsg_op4_v": tr.get("mb_vpsg_op4", float("nan")),
        "tr_vsa_psg_op1_v": tr.get("mb_vsa_psg_op1", float("nan")),
        "tr_dvsa0_mv": tr.get("dvsa0_mv", float("nan")), "tr_dvsa1_mv": tr.get("dvsa1_mv", float("nan")),
        "tr_bit_errors": tr.get("bit_errors", float("nan")),
        "model_ref_dvsa1_mv": ref1, "model_ref_dvsa0_mv": ref0,
        "dvsa1_error_pct": err1, "dvsa0_error_pct": err0,
        "model_bit_errors": berr, "model_reads": nreads, "model_vpp_min_v": vppmin,
        "model_dvsa1_mv": own1, "model_dvsa0_mv": own0,
        "dvsa_error_pct": max(err1, err0),
    }
    for name, secs in WALL.items():
        out[f"wall_{name}_s"] = secs
    out["wall_total_s"] = time.time() - t_start
    cpu = os.times()
    out["cpu_children_s"] = cpu.children_user + cpu.children_system
    for k, val in out.items():
        print(f"{k} = {val:.6g}")


def stop_running():
    for proc in RUNNING:
        if proc.poll() is None:
            proc.terminate()
            proc.wait()


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        stop_running()
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:  # a parse or step that broke: never a pass
        stop_running()
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

import os
import sys

from clasp.measure import MeasureError
from clasp.ngspice import buffer_devices, circuit, command, held_pins, need, simulate


def output_nmos(devices):
    """Paths of the output nmos fingers: drain and source on the line and vss, gate driven, under the core."""
    # an extracted finger may name either side its drain
    found = [path for path, nets, model in devices
             if model == "sg13_lv_nmos" and path.startswith("xdut.xcore.")
             and {nets[0], nets[2]} == {"line", "vss"} and nets[1] not in ("vss", "line")]
    if not found:
        raise MeasureError("no nmos of clasp_core has its drain and source on the line and vss")
    return found


def run(folder):
    fingers = output_nmos(buffer_devices())
    threshold = float(os.environ.get("SIGNOFF_VTHR", "0.275"))

    # a transient, not an operating point, so that a bias stuck at zero can't pass
    probes = [f"@n.{path}.nsg13_lv_nmos[ids]" for path in fingers]
    lines = [circuit(f"vthr thr_src 0 {threshold}"), *held_pins(), ".control", "save " + " ".join(probes), "tran 2n 6u"]
    lines += [f"let finger{i} = abs({probe})" for i, probe in enumerate(probes)]
    lines.append("let iq = " + " + ".join(f"finger{i}" for i in range(len(probes))))
    lines += ["meas tran iq_avg avg iq from=5u to=6u", "print iq_avg", ".endc", ".end"]
    values = simulate(folder, "quiescent", "\n".join(lines) + "\n")
    (current,) = need(values, "iq_avg")
    return {"iq_ua": current * 1e6, "output_fingers": len(fingers)}


if __name__ == "__main__":
    sys.exit(command("quiescent", run))

"""Write the model's subcircuit with the defaults of a fitted parameter file"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import read_parameters  # noqa: E402

PORTS = ("vdd vddd vss iref inp inn outp outn\n"
         "+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15\n"
         "+ mag0 mag1 mag2 mag3 mag4 sign")

# Every parameter in the module's order; the fit must give each of the first group
FITTED = ("gain0_db", "g1_db", "g2_db", *(f"att{code}_db" for code in range(1, 16)),
          "z1_hz", "p1_hz", "p1b_hz", "pbus_hz", "z2_hz", "pz2_hz", "p2_hz", "z3_hz", "pz3_hz", "p3_hz",
          "droop_db", "droop_hz", "tnom", "vdd_nom", "vcm_nom", "gain_tc1", "gain_tc2", "gain_vdd", "gain_vcm",
          "droop_tc1", "droop_tc2", "droop_vdd", "droop_vcm", "i3_tc1", "i3_tc2", "i3_vdd",
          *(f"{stage}_{term}" for stage in ("pole1", "poleb", "pole2", "pole3") for term in ("tc1", "tc2", "vdd", "vcm")),
          "i3", "deg3", "rout", "vos", "vos_tc", "trim_lsb", "trim_tc")

# Set by hand: the output wire load of boostif_outbuf, the supply current at rest from the power
# bench, the input resistance of the common-mode sense, and the reference pin near 1 V
FIXED = {"cout": 30e-15, "idd": 19e-3, "rin": 40e3, "viref": 0.9, "riref": 1e3}

# Set by the user for the supply and input common mode the model runs at; 0 takes the fit's
OPERATING = {"vdd_op": 0.0, "vcm_op": 0.0}


def lines(names, text):
    """Continuation lines of name=text(name), a few to a line."""
    words = [text(name) for name in names]
    return "".join("+ " + " ".join(words[k:k + 6]) + "\n" for k in range(0, len(words), 6))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: defaults.py FITTED.params model/boostif_model.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    fitted = read_parameters(source)
    missing = [name for name in FITTED if name not in fitted]
    extra = [name for name in fitted if name not in FITTED]
    if missing or extra:
        raise SystemExit(f"{source}: missing {missing}, unknown {extra}")
    values = {**{name: fitted[name] for name in FITTED}, **FIXED, **OPERATING}
    names = list(values)
    text = ("* boostif behavioural model, ports as boostif_analog\n"
            "* Written by model/defaults.py from the parameter file of a tt run of the model bench\n"
            "* (make model-defaults); edit the generator, not this file.\n"
            f".subckt boostif_model {PORTS}\n"
            + lines(names, lambda name: f"{name}={values[name]:.7g}")
            + f"nmodel {PORTS} boostif_va\n"
            ".model boostif_va boostif_model\n"
            + lines(names, lambda name: f"{name}={{{name}}}")
            + ".ends boostif_model\n")
    target.write_text(text)
    print(f"wrote {target} from {source}")


if __name__ == "__main__":
    main()

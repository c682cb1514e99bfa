"""SKY130 model header for the project's own ngspice runs (tables, bench helpers)."""

import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

# Same corners as signoff/gritta.limits.toml
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -20, "rescap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.89, "temp": 85, "rescap": "low"},
}


def header(corner="tt", temp=None, vdd=None, mismatch=False, seed=1):
    """Return the lines that load the kit's continuous models at one corner.

    The continuous files are included one by one, because the kit's .lib
    call costs about 12 s in ngspice.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    spec = CORNERS[corner]
    process = spec["process"]
    rescap = spec["rescap"]
    level = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    temp = spec["temp"] if temp is None else temp
    vdd = spec["vdd"] if vdd is None else vdd
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = os.path.join(COMBINED, "continuous")
    for name in (f"parameters_fet_{process}", f"parameters_res_{level}",
                 f"parameters_cap_{level}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {continuous}/{name}.spice")
    rescap_name = f"res_{rescap}__cap_{rescap}"
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap_name}.spice",
        f".include {COMBINED}/rescap/{rescap_name}__lin.spice",
        f".option seed={seed} gmin=1e-18",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for path in lines:
        if path.startswith(".include") and not os.path.exists(path.split()[1]):
            raise FileNotFoundError(path.split()[1])
    return "\n".join(lines) + "\n"

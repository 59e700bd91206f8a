"""Model header for one corner of the SKY130 kit, for runs outside signoff."""

import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"typ": "typical", "high": "high", "low": "low"}
RESCAP_PARAMETERS = {"typ": "nom", "high": "high", "low": "low"}

# .spiceinit of every batch run: one thread a run, since runs go side by side, and the compatibility
# mode that the kit's own spinit asserts for the nf and w handling of its device models
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = root / "libs.tech" / "combined"
    if not combined.is_dir():
        raise FileNotFoundError(f"no SKY130 models under {combined}")
    return combined


def header(process="tt", temp=25.0, seed=None, res="typ", cap="typ"):
    """Return the lines that load the kit at one corner.

    seed=None leaves mismatch off; an integer turns it on with that seed.
    Res and cap are high or low together in the kit's corner files.
    """
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}")
    if res not in RESCAP or cap not in RESCAP:
        raise ValueError(f"unknown res/cap corner {res!r}/{cap!r}")
    if (res == "typ") != (cap == "typ"):
        raise ValueError("res and cap must both be typical or both be off typical")

    combined = kit_root()
    continuous = combined / "continuous"
    if res == "typ":
        rescap = "res_typical__cap_typical"
    else:
        rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"

    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{RESCAP_PARAMETERS[res]}.spice",
        f".include {continuous}/parameters_cap_{RESCAP_PARAMETERS[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={1 if seed is None else int(seed)}",
        f".temp {temp:g}",
    ]
    return "\n".join(lines) + "\n"


CORNERS = {
    "tt": dict(process="tt", vdd=3.3, temp=25, res="typ", cap="typ", dvdd=1.8),
    "slow_cold": dict(process="ss", vdd=3.0, temp=-40, res="high", cap="high", dvdd=1.62),
    "slow_hot": dict(process="ss", vdd=3.0, temp=85, res="high", cap="high", dvdd=1.62),
    "fast_cold": dict(process="ff", vdd=3.6, temp=-40, res="low", cap="low", dvdd=1.98),
    "fast_hot": dict(process="ff", vdd=3.6, temp=85, res="low", cap="low", dvdd=1.98),
}

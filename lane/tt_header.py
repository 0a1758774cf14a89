#!/usr/bin/env python3
import os

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

print("* typical corner, the same model files as signoff's header")
for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
    print(f".param {name}=0")
for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
    print(f".param {name}=1")
for part in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
             "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
    print(f".include {COMBINED}/continuous/{part}.spice")
for part in ("corners/tt", "corners/tt/specialized_cells", "rescap/res_typical__cap_typical",
             "rescap/res_typical__cap_typical__lin"):
    print(f".include {COMBINED}/{part}.spice")
print(".temp 27")
print(".param vdd=1.8")

"""gm/ID engine: swept device tables of the kit's 1.8 V nfet and pfet, lookups into them, and Vth mismatch.

Modules: grid (the sweep's axes), bins (the kit's model bins), sweep (ngspice runs to tables),
table (the stored format), lookup (interpolation and inverse lookups), mismatch (Avt from the kit's
mismatch sections), plot (a small SVG writer) and figures (the plots of docs/gmid.md).
"""

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 85)


def table_name(device, process, temp_c):
    """nfet_tt_27, pfet_ss_m40: the stem of a table's file."""
    temp = f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"
    return f"{device}_{process}_{temp}"

# Kit PMOS PCells for tupix_core, written into one GDS that layout/core.py places.
# Run by `make core` as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py
# -rd out=build/core/pcells.gds . The kit's SG13_dev library draws each device (Activ, GatPoly, pSD,
# NWell, source and drain contacts); core.py adds the gate contacts, wells, taps and wiring.
import pya

out = globals().get("out", "build/core/pcells.gds")

# name in the output: (w, l), strings as the PCell takes them
DEVICES = {
    "pm_unit": ("4u", "4u"),   # mirror unit and its dummies (spice/tupix_core.spice: XMU0..XMU8)
    "pm_sw1": ("2u", "0.3u"),  # I steering switches XSIA, XSIB
    "pm_sw8": ("8u", "0.3u"),  # 8I steering switches XS8A, XS8B
}

ly = pya.Layout()
ly.dbu = 0.001
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcells.py: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")
for name, (w, l) in DEVICES.items():
    # one PCell at a time (kit-notes), each made static under its own name
    var = ly.create_cell("pmos", "SG13_dev", {"w": w, "l": l, "ng": "1"})
    static = ly.create_cell(name)
    static.copy_tree(var)
ly.cleanup()
for cell in list(ly.each_cell()):
    if cell.name not in DEVICES:
        ly.delete_cell(cell.cell_index())
ly.write(out)
print("pcells.py: wrote", out, ", ".join(DEVICES))

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from walp import resistor_tc  # noqa: E402

# one leg lengthened by the stand-in's temperature term, then read as one_resistor.sp reads it
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
scale, model = resistor_tc.header_scale(header, resistor_tc.parse_temperature(os.environ["SIGNOFF_TEMP"]))
netlist = Path(os.environ["SIGNOFF_DIR"]) / "scaled.spice"
netlist.write_text(resistor_tc.scaled_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), scale,
                                              model["offset_um"], count=1, total_length=23.51,
                                              sense=False))
deck = resistor_tc.bench_deck(Path(__file__).with_name("one_resistor.sp"), os.environ["SIGNOFF_HEADER"], netlist)
try:
    print(resistor_tc.run(deck, Path(os.environ["SIGNOFF_DIR"]) / "leg"))
except resistor_tc.ResistorError as error:
    print(error, file=sys.stderr)
    sys.exit(1)

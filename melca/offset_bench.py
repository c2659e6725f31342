import sys
from pathlib import Path

from melca import ngspice
from melca.trim import NoiseFreeReading, TrimError, mean_offset, trim

BENCH = "offset bench"
VREF = 1.20
TRIM_TEMP = 27
READ_TEMPS = (0, 27, 85)
UNTRIMMED_CODE = 32


def reading_deck(header: str, netlist: str, code: int, temp_c: float) -> str:
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(6))
    return f"""MELCA dark reading at code {code}, {temp_c} C
.include {header}
.temp {temp_c}
.include {netlist}
{ngspice.channel_parents()}.include spice/melca_channel.spice
.include sg13g2_stdcell.spice
.param {bits}
.include benches/offset_frames.inc
.control
run
meas tran dark_out_v find v(out) at=3.5u
meas tran vref_v find v(vref) at=3.5u
let dark_offset_uv = 1e6 * (dark_out_v - vref_v)
echo "dark_offset_uv = $&dark_offset_uv"
.endc
.end
"""


# Every deck of a run takes the same header and seed, so every reading, whatever its
# temperature, sees the same mismatch draw.
class Channel:
    def __init__(self, folder: Path, header: str, netlist: str):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.temp_c = TRIM_TEMP

    # ngspice transients carry no noise, so each code is read once. On the tester every
    # reading averages at least trim.FRAMES frames.
    def read(self, code: int) -> NoiseFreeReading:
        name = f"code{code:02d}_{self.temp_c}c"
        deck = reading_deck(self.header, self.netlist, code, self.temp_c)
        # The offset is printed in uV because $& keeps only six digits of a value.
        figures = ngspice.run(deck, self.folder, name, expect=("dark_offset_uv",))
        return NoiseFreeReading(VREF + figures["dark_offset_uv"] * 1e-6)


def main() -> int:
    header = ngspice.environment("SIGNOFF_HEADER", BENCH)
    netlist = ngspice.environment("SIGNOFF_NETLIST", BENCH)
    folder = Path(ngspice.environment("SIGNOFF_DIR", BENCH))
    channel = Channel(folder, header, netlist)

    try:
        untrimmed = mean_offset(UNTRIMMED_CODE, channel.read(UNTRIMMED_CODE), VREF)
        result = trim(channel.read, VREF)
        trimmed = {}
        for temp_c in READ_TEMPS:
            channel.temp_c = temp_c
            if temp_c == TRIM_TEMP:
                trimmed[temp_c] = result.offset_v
            else:
                trimmed[temp_c] = mean_offset(result.code, channel.read(result.code), VREF)
    except (TrimError, ngspice.SimulationError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_code = {result.code}")
    for temp_c in READ_TEMPS:
        print(f"trimmed_{temp_c}_mv = {trimmed[temp_c] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

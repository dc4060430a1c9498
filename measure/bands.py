# ------------------------------------------------------------------
# bands.py: band edges and spot frequencies
# ------------------------------------------------------------------

from typing import NamedTuple


class Band(NamedTuple):
    low:  float
    high: float
    spot: float

    @property
    def edges(self):
        return (self.low, self.high)


# Band 2 is band 1 scaled by two, selected by band at vdd
BANDS = {
    1: Band(7e6,  14e6, 10e6),
    2: Band(14e6, 28e6, 20e6),
}


def add_option(parser):
    parser.add_argument("--band", type=int, choices=sorted(BANDS), default=1,
                        help="1 (7 to 14 MHz, spot 10 MHz) or 2 (14 to 28 MHz, spot 20 MHz)")


# A bench's tone: the band's spot, or --freq in its place
def add_tone_options(parser):
    options = parser.add_mutually_exclusive_group()
    add_option(options)
    options.add_argument("--freq", type=float, help="tone frequency in Hz, in place of the band's spot")


# A spot figure is named for its frequency (irr_10m_db, irr_20m_db)
def tag(frequency):
    return f"{frequency / 1e6:g}m"


# A bench's tone: --freq where given, else the band's spot
def tone(options):
    if options.freq is None:
        return BANDS[options.band].spot
    return options.freq

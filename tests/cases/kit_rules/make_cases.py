# Kit rule check cases, written as GDS files into tests/cases/kit_rules

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))
from ferntile.layout import layer_index, write_gds  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent

# substrate tie at the origin, in nm
TIE = db.Box(0, 0, 1000, 1000)
TIE_CONTACT = db.Box(420, 420, 580, 580)
TIE_IMPLANT = db.Box(-200, -200, 1200, 1200)
NPLUS_START = 2000

# N+ whose far corner sits 12 um right of and 8 um above the tie's corner
HAND_NPLUS = db.Box(3000, 2000, 13000, 9000)

# wide-metal neighbours, in nm
NARROW = 200
TOPMETAL2_NARROW = 2000


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, box):
        self.cell.shapes(layer_index(self.layout, layer)).insert(box)

    def tie(self, x=0, contact=True):
        self.box("Activ", TIE.moved(x, 0))
        self.box("pSD", TIE_IMPLANT.moved(x, 0))
        if contact:
            self.box("Cont", TIE_CONTACT.moved(x, 0))

    def nplus(self, left, right, nsd=True):
        area = db.Box(left, TIE.bottom, right, TIE.top)
        self.box("Activ", area)
        if nsd:
            self.box("nSD", area.enlarged(100, 100))

    def write(self, folder):
        write_gds(self.layout, folder / f"{self.name}.gds")


# LU.b cases

def lu_far_edge(case, distance):
    case.tie()
    case.nplus(NPLUS_START, TIE.right + distance)


def lu_between_ties(case, distance):
    case.tie()
    case.tie(x=TIE.width() + 2 * distance)
    case.nplus(NPLUS_START, TIE.right + 2 * distance - (NPLUS_START - TIE.right))


def lu_two_areas(case, farther_first):
    case.tie()
    if farther_first:
        case.nplus(TIE.left - 16000, TIE.left - 1000)
        case.nplus(NPLUS_START, TIE.right + 12000)
    else:
        case.nplus(TIE.left - 12000, TIE.left - 1000)
        case.nplus(NPLUS_START, TIE.right + 16000)


def lu_hand(case):
    case.tie()
    case.box("Activ", HAND_NPLUS)


def lu_nplus_in_nwell(case):
    case.tie()
    case.nplus(50000, 60000)
    case.box("NWell", db.Box(48000, -2000, 62000, 3000))


def lu_tie_without_contact(case):
    case.tie(contact=False)
    case.nplus(NPLUS_START, 5000)


def lu_only_nplus_counts(case):
    case.tie()
    case.nplus(NPLUS_START, TIE.right + 5000, nsd=False)
    p_plus = db.Box(50000, 0, 52000, 1000)
    case.box("Activ", p_plus)
    case.box("pSD", p_plus.enlarged(200, 200))
    blocked = db.Box(60000, 0, 62000, 1000)
    case.box("Activ", blocked)
    case.box("nSD.block", blocked.enlarged(200, 200))


# wide-metal cases

def pair(case, layer, wide, length, gap, narrow=NARROW, narrow_length=None, wide_second=False):
    narrow_length = length if narrow_length is None else narrow_length
    if wide_second:
        case.box(layer, db.Box(0, 0, narrow, narrow_length))
        case.box(layer, db.Box(narrow + gap, 0, narrow + gap + wide, length))
    else:
        case.box(layer, db.Box(0, 0, wide, length))
        case.box(layer, db.Box(wide + gap, 0, wide + gap + narrow, narrow_length))


def two_neighbours(case, layer, nearer, farther, nearer_first):
    """A wide line with a neighbour on each side, the right one drawn first."""
    right_gap, left_gap = (nearer, farther) if nearer_first else (farther, nearer)
    case.box(layer, db.Box(0, 0, 400, 1200))
    case.box(layer, db.Box(400 + right_gap, 0, 400 + right_gap + NARROW, 1200))
    case.box(layer, db.Box(-left_gap - NARROW, 0, -left_gap, 1200))


def two_layers(case, metal2_gap, metal3_gap):
    pair(case, "Metal2", 400, 1200, metal2_gap)
    case.box("Metal3", db.Box(0, 3000, 400, 4200))
    case.box("Metal3", db.Box(400 + metal3_gap, 3000, 400 + metal3_gap + NARROW, 4200))


def notch(case, layer, gap):
    case.box(layer, db.Box(0, 0, 400, 1500))
    case.box(layer, db.Box(400 + gap, 0, 800 + gap, 1500))
    case.box(layer, db.Box(0, 0, 800 + gap, 400))


def topmetal2_under_ind(case):
    pair(case, "TopMetal2", 5100, 52000, 4900, TOPMETAL2_NARROW)
    case.box("IND", db.Box(-1000, -1000, 5100, 53000))


# input cases

def nothing_to_measure(case):
    case.tie()
    case.box("Metal1", db.Box(0, 3000, 200, 10000))
    case.box("Metal1", db.Box(400, 3000, 600, 10000))


def empty_cell(case):
    pass


CASES = {
    "lu_inside": lambda case: lu_far_edge(case, 19900),
    "lu_past": lambda case: lu_far_edge(case, 20100),
    "lu_between_inside": lambda case: lu_between_ties(case, 19900),
    "lu_between_past": lambda case: lu_between_ties(case, 20100),
    "lu_farther_first": lambda case: lu_two_areas(case, True),
    "lu_farther_second": lambda case: lu_two_areas(case, False),
    "lu_hand": lu_hand,
    "lu_nplus_in_nwell": lu_nplus_in_nwell,
    "lu_tie_without_contact": lu_tie_without_contact,
    "lu_only_nplus_counts": lu_only_nplus_counts,

    "m2_wide_inside": lambda case: pair(case, "Metal2", 400, 1200, 250),
    "m2_wide_past": lambda case: pair(case, "Metal2", 400, 1200, 230),
    "m2_wide_inside_second": lambda case: pair(case, "Metal2", 400, 1200, 250, wide_second=True),
    "m2_wide_past_second": lambda case: pair(case, "Metal2", 400, 1200, 230, wide_second=True),
    "m2_narrow_inside": lambda case: pair(case, "Metal2", 380, 1200, 250),
    "m2_narrow_past": lambda case: pair(case, "Metal2", 380, 1200, 230),
    "m2_run_at_limit": lambda case: pair(case, "Metal2", 400, 1200, 230, narrow_length=1000),
    "m2_run_past": lambda case: pair(case, "Metal2", 400, 1200, 230, narrow_length=1010),
    "m2_both_wide_past": lambda case: pair(case, "Metal2", 400, 1200, 230, narrow=400),
    "m2_notch_past": lambda case: notch(case, "Metal2", 230),
    "m2_two_nearer_first": lambda case: two_neighbours(case, "Metal2", 260, 300, True),
    "m2_two_nearer_second": lambda case: two_neighbours(case, "Metal2", 260, 300, False),
    "m2_two_past_nearer_first": lambda case: two_neighbours(case, "Metal2", 220, 230, True),
    "m2_two_past_nearer_second": lambda case: two_neighbours(case, "Metal2", 220, 230, False),
    "m1_wide_inside": lambda case: pair(case, "Metal1", 320, 1200, 230),
    "m1_wide_past": lambda case: pair(case, "Metal1", 320, 1200, 210),
    "m1_wide_past_second": lambda case: pair(case, "Metal1", 320, 1200, 210, wide_second=True),
    "m1_narrow_past": lambda case: pair(case, "Metal1", 300, 1200, 210),
    "m1_ten_inside": lambda case: pair(case, "Metal1", 10100, 12000, 610),
    "m1_ten_past": lambda case: pair(case, "Metal1", 10100, 12000, 590),
    "m1_ten_narrow_past": lambda case: pair(case, "Metal1", 10000, 12000, 590),
    "m5_ten_inside": lambda case: pair(case, "Metal5", 10100, 12000, 610),
    "m5_ten_past": lambda case: pair(case, "Metal5", 10100, 12000, 590),
    "tm2_inside": lambda case: pair(case, "TopMetal2", 5100, 52000, 5100, TOPMETAL2_NARROW),
    "tm2_past": lambda case: pair(case, "TopMetal2", 5100, 52000, 4900, TOPMETAL2_NARROW),
    "tm2_past_second": lambda case: pair(case, "TopMetal2", 5100, 52000, 4900, TOPMETAL2_NARROW, wide_second=True),
    "tm2_narrow_past": lambda case: pair(case, "TopMetal2", 5000, 52000, 4900, TOPMETAL2_NARROW),
    "tm2_past_under_ind": topmetal2_under_ind,
    "layers_metal2_worst": lambda case: two_layers(case, 260, 270),
    "layers_metal3_worst": lambda case: two_layers(case, 270, 260),

    "nothing_to_measure": nothing_to_measure,
    "empty_cell": empty_cell,
}


def write_all(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        case = Case(name)
        draw(case)
        case.write(folder)

    # write a garbled file and one cut short
    (folder / "garbled.gds").write_bytes(b"this is not a GDSII stream\n")
    whole = (folder / "lu_inside.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    print(f"wrote {len(CASES) + 2} kit rule cases into {folder}")


if __name__ == "__main__":
    write_all(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)

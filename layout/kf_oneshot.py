"""kf_oneshot layout"""
# The kit's KLayout PCells need a package that is not installed: each device kind is drawn
# here from its layers, and the kit's hd cells are placed by instance from the kit's GDS.
# $PYTHON_EXE layout/kf_oneshot.py devices   writes one cell per device kind to build/layout/
import os
import sys

import klayout.db as db

LAYERS = {
    'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20),
    'polyres': (66, 13), 'licon': (66, 44), 'li': (67, 20), 'lilbl': (67, 5),
    'mcon': (67, 44), 'm1': (68, 20), 'm1lbl': (68, 5), 'via': (68, 44), 'm2': (69, 20),
    'm2lbl': (69, 5), 'via2': (69, 44), 'm3': (70, 20), 'm3lbl': (70, 5), 'via3': (70, 44),
    'm4': (71, 20), 'm4lbl': (71, 5), 'hvi': (75, 20), 'urpm': (79, 20), 'rpm': (86, 20),
    'capm': (89, 44), 'nsdm': (93, 44), 'psdm': (94, 20), 'npc': (95, 20),
}
HD_GDS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                      'sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
OUT = 'build/layout'


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.hd = None

    def box(self, c, lay, x0, y0, x1, y1):
        c.shapes(self.li[lay]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, c, lay, name, x, y):
        c.shapes(self.li[lay]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def cuts(self, c, lay, x0, y0, x1, y1, size, space):
        """as many square cuts as fit in the box, centred, on the 5 nm grid"""
        nx = max(1, int((x1 - x0 + space) // (size + space)))
        ny = max(1, int((y1 - y0 + space) // (size + space)))
        sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
        sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = round((sx + i * (size + space)) * 200) / 200
                y = round((sy + j * (size + space)) * 200) / 200
                self.box(c, lay, x, y, x + size, y + size)

    def li_m1(self, c, x0, y0, x1, y1):
        """mcon cuts and a metal 1 cover on a li strip (m1.6: at least 0.083 um2)"""
        self.cuts(c, 'mcon', x0, y0, x1, y1, 0.17, 0.19)
        self.box(c, 'm1', x0 - 0.03, y0 - 0.06, x1 + 0.03, max(y1 + 0.06, y0 + 0.34))

    def mos(self, c, kind, w, l, x, y):
        """thick-oxide MOS (g5v0d10v5), one finger along x: source contact left, drain
        right, the gate's contact above the diffusion; returns the li strips of S, D, G"""
        sd = 0.29                      # contacted diffusion: 0.06 + licon 0.17 + 0.06
        self.box(c, 'diff', x, y, x + 2 * sd + l, y + w)
        self.box(c, 'poly', x + sd, y - 0.13, x + sd + l, y + w + 0.5)
        gx = x + sd + l / 2
        self.box(c, 'poly', min(gx - 0.25, x + sd), y + w + 0.35, max(gx + 0.25, x + sd + l),
                 y + w + 0.85)
        self.box(c, 'licon', gx - 0.085, y + w + 0.515, gx + 0.085, y + w + 0.685)
        self.box(c, 'npc', gx - 0.185, y + w + 0.415, gx + 0.185, y + w + 0.785)
        self.box(c, 'li', gx - 0.085, y + w + 0.435, gx + 0.085, y + w + 0.765)
        pins = {}
        for name, xs in (('S', x + 0.06), ('D', x + sd + l + 0.06)):
            self.cuts(c, 'licon', xs, y + 0.06, xs + 0.17, y + w - 0.06, 0.17, 0.17)
            self.box(c, 'li', xs, y - 0.02, xs + 0.17, y + w + 0.02)   # li.5: 0.08 at the ends
            pins[name] = (xs, y, xs + 0.17, y + w)
        pins['G'] = (gx - 0.085, y + w + 0.515, gx + 0.085, y + w + 0.685)
        imp = 'psdm' if kind == 'p' else 'nsdm'
        self.box(c, imp, x - 0.125, y - 0.125, x + 2 * sd + l + 0.125, y + w + 0.125)
        return pins

    def tap(self, c, kind, x0, y0, x1, y1):
        """substrate (p) or well (n) tap strip with its implant and contacts on li"""
        self.box(c, 'tap', x0, y0, x1, y1)
        self.box(c, 'nsdm' if kind == 'n' else 'psdm', x0 - 0.125, y0 - 0.125, x1 + 0.125,
                 y1 + 0.125)
        self.cuts(c, 'licon', x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.17)
        self.box(c, 'li', x0 + 0.04, y0 - 0.02, x1 - 0.04, y1 + 0.02)

    def mim(self, c, w, l, x, y):
        """cap_mim_m3_1: metal 3 bottom plate, capm top plate under metal 4 through via3"""
        self.box(c, 'capm', x, y, x + w, y + l)
        self.box(c, 'm3', x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.cuts(c, 'via3', x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, 0.2, 0.2)
        self.box(c, 'm4', x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)

    def polyres(self, c, kind, w, l, x, y):
        """p+ poly resistor body along x (high_po with rpm, xhigh_po with urpm), heads of
        2.1 um with a 2 um slot contact each; returns the metal 1 boxes of both ends"""
        self.box(c, 'polyres', x, y, x + l, y + w)
        self.box(c, 'poly', x - 2.1, y, x + l + 2.1, y + w)
        self.box(c, 'psdm', x - 2.21, y - 0.11, x + l + 2.21, y + w + 0.11)
        self.box(c, 'npc', x - 2.195, y - 0.095, x + l + 2.195, y + w + 0.095)
        self.box(c, 'urpm' if kind == 'x' else 'rpm', x - 2.3, y - 0.46, x + l + 2.3,
                 y + w + 0.46)
        ends = []
        yc = y + w / 2
        for a, b in ((x - 2.08, x - 0.08), (x + l + 0.08, x + l + 2.08)):
            self.box(c, 'licon', a, yc - 0.095, b, yc + 0.095)
            self.box(c, 'li', a - 0.06, y, b + 0.06, y + w)
            self.cuts(c, 'mcon', a, yc - 0.085, b, yc + 0.085, 0.17, 0.21)
            self.box(c, 'm1', a - 0.035, yc - 0.145, b + 0.035, yc + 0.145)
            ends.append((a - 0.035, yc - 0.145, b + 0.035, yc + 0.145))
        return ends

    def hd_cell(self, c, name, x, y):
        """a kit hd cell by instance, copied once from the kit's GDS"""
        if self.hd is None:
            self.hd = db.Layout()
            self.hd.read(HD_GDS)
        cell = self.ly.cell(name)
        if cell is None:
            cell = self.ly.create_cell(name)
            cell.copy_tree(self.hd.cell(name))
        c.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def devices():
    """one cell a device kind, each with its ports labelled on metal, for `signoff run
    layout/devices.toml --only drc,lvs`"""
    os.makedirs(OUT, exist_ok=True)
    for name, kind, w, l in (('kf_dev_p', 'p', 2, 20), ('kf_dev_n', 'n', 2, 0.5)):
        d = Drawing()
        c = d.ly.create_cell(name)
        p = d.mos(c, kind, w, l, 0, 0)
        width = 2 * 0.29 + l
        for x0 in (-1.0, width + 0.58):               # a tap at each end (LU.2, LU.3)
            d.tap(c, 'n' if kind == 'p' else 'p', x0, 0, x0 + 0.42, w)
        if kind == 'p':
            d.box(c, 'nwell', -1.33, -0.33, width + 1.33, w + 1.2)
        d.box(c, 'hvi', -1.33, -0.33, width + 1.33, w + 1.2)
        for pin in ('S', 'D', 'G'):
            d.li_m1(c, *p[pin])
            x0, y0, x1, y1 = p[pin]
            d.label(c, 'm1lbl', pin, (x0 + x1) / 2, (y0 + y1) / 2)
        d.li_m1(c, -0.935, 0, -0.645, w)
        d.label(c, 'm1lbl', 'B', -0.79, w / 2)
        d.ly.write(f'{OUT}/{name}.gds')
    d = Drawing()
    c = d.ly.create_cell('kf_dev_c')
    d.mim(c, 10, 10, 0, 0)
    d.box(c, 'm3', -1.5, -0.14, -0.14, 10.14)
    d.label(c, 'm4lbl', 'TOP', 5, 5)
    d.label(c, 'm3lbl', 'BOT', -0.8, 5)
    d.ly.write(f'{OUT}/kf_dev_c.gds')
    for name, kind in (('kf_dev_rx', 'x'), ('kf_dev_rh', 'h')):
        d = Drawing()
        c = d.ly.create_cell(name)
        ends = d.polyres(c, kind, 0.35, 10, 0, 0)
        for pin, (x0, y0, x1, y1) in zip(('R0', 'R1'), ends):
            d.label(c, 'm1lbl', pin, (x0 + x1) / 2, (y0 + y1) / 2)
        d.tap(c, 'p', 0, -1.7, 1.0, -1.2)
        d.li_m1(c, 0.2, -1.7, 0.8, -1.2)
        d.label(c, 'm1lbl', 'SUB', 0.5, -1.45)
        d.ly.write(f'{OUT}/{name}.gds')
    d = Drawing()
    c = d.ly.create_cell('kf_dev_inv')
    d.hd_cell(c, 'sky130_fd_sc_hd__tapvpwrvgnd_1', -0.46, 0)
    d.hd_cell(c, 'sky130_fd_sc_hd__inv_1', 0, 0)
    for pin, x, y, lay in (('A', 0.445, 1.19, 'lilbl'), ('Y', 0.905, 1.19, 'lilbl'),
                           ('VSS', 0.23, 0.0, 'm1lbl'), ('VDD', 0.23, 2.72, 'm1lbl')):
        d.label(c, lay, pin, x, y)
    d.ly.write(f'{OUT}/kf_dev_inv.gds')


if __name__ == '__main__':
    if sys.argv[1:] == ['devices']:
        devices()
    else:
        sys.exit('usage: kf_oneshot.py devices')

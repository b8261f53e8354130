"""Writes xschem schematics from a device list (design helper, not a deliverable)."""

HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self, name, title):
        self.lines = [HEAD.rstrip("\n")]
        rule = "=" * 60
        self.lines += [f"T {{{rule}}} 0 -260 0 0 0.3 0.3 {{}}",
                       f"T {{{name:<20}{title}}} 0 -230 0 0 0.3 0.3 {{}}",
                       f"T {{{rule}}} 0 -200 0 0 0.3 0.3 {{}}"]
        self.xscale = 1
        self.nlab = 0
        self.nport = 0
        self.ncap = 0

    def ports(self, spec):
        for index, (kind, net) in enumerate(spec):
            self.nport += 1
            self.lines.append(f"C {{{kind}pin.sym}} {index * 120} -120 0 0 {{name=p{self.nport} lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} lab={net}}}")

    def text(self, x, y, text, size=0.15):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0 {size} {size} {{}}".replace(" 0 0 0 ", " 0 0 "))

    def section(self, x, y, text):
        self.text(x, y, text, 0.25)

    def fet(self, x, y, name, model, l, nfin, d, g, s, b, note):
        x = round(x * self.xscale / 10) * 10
        symbol = "nfet" if model.startswith("n") else "pfet"
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}")
        self.label(x - 20, y, g)
        self.label(x + 20, y - 30, d, 1)
        self.label(x + 20, y + 30, s, 1)
        self.label(x + 20, y, b, 1)
        self.text(x - 40, y + 45, note)

    def cap(self, x, y, name, value, p, m, note=None):
        x = round(x * self.xscale / 10) * 10
        self.lines.append(f"C {{cap.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        self.label(x, y - 30, p, 1)
        self.label(x, y + 30, m, 1)
        if note:
            self.text(x - 40, y + 45, note)

    def wires(self, x, y, nets, per_row=8):
        x = x / self.xscale
        for index, net in enumerate(nets):
            self.ncap += 1
            self.cap(x + (index % per_row) * 160 / self.xscale, y + (index // per_row) * 140,
                     f"CW{self.ncap}", r"\{cwire\}", net, "vss")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")

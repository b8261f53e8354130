"""Write xschem schematics from a device list (design aid, not project code)."""

HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Cell:
    def __init__(self, name, title, ports, columns=6):
        self.name, self.title, self.ports = name, title, ports
        self.devices, self.caps, self.sections = [], [], []
        self.columns = columns

    def fet(self, kind, name, model, nfin, d, g, s, b=None, comment="", l="20n"):
        b = b or ("vdd" if kind == "pfet" else "vss")
        self.devices.append((kind, name, model, nfin, l, d, g, s, b, comment))

    def section(self, title):
        self.sections.append((len(self.devices), title))

    def n(self, *args, **kw):
        self.fet("nfet", *args, **kw)

    def p(self, *args, **kw):
        self.fet("pfet", *args, **kw)

    def cap(self, name, value, p, m, comment):
        self.caps.append((name, value, p, m, comment))

    def nets(self):
        found = []
        for kind, name, model, nfin, l, d, g, s, b, c in self.devices:
            for net in (d, g, s, b):
                if net not in found:
                    found.append(net)
        for name, value, p, m, c in self.caps:
            for net in (p, m):
                if net not in found:
                    found.append(net)
        return found

    def write(self, path):
        lines = [HEAD]
        label = [0]

        def lab(x, y, net, flip=0):
            label[0] += 1
            lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} lab={net}}}\n")

        lines.append(f"T {{{'=' * 60}}} 0 -260 0 0 0.3 0.3 {{}}\n")
        lines.append(f"T {{{self.name:<20}{self.title}}} 0 -230 0 0 0.3 0.3 {{}}\n")
        lines.append(f"T {{{'=' * 60}}} 0 -200 0 0 0.3 0.3 {{}}\n")

        for index, (port, direction) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[direction]
            lines.append(f"C {{{sym}}} {index * 120} -120 0 0 {{name=p{index + 1} lab={port}}}\n")

        pitch_x, pitch_y = 360, 220
        starts = dict(self.sections)
        column, row = 0, -1
        for index, (kind, name, model, nfin, l, d, g, s, b, comment) in enumerate(self.devices):
            if index in starts or column == self.columns or row < 0:
                row += 1
                column = 0
                if index in starts:
                    lines.append(f"T {{{starts[index]}}} -60 {row * pitch_y - 90} 0 0 0.3 0.3 {{}}\n")
            x = column * pitch_x
            y = row * pitch_y
            column += 1
            lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}\n")
            lab(x - 20, y, g)
            lab(x + 20, y - 30, d, 1)
            lab(x + 20, y + 30, s, 1)
            lab(x + 20, y, b, 1)
            lines.append(f"T {{{comment}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}\n")

        base = (row + 1) * pitch_y + 60
        lines.append(f"T {{wire loads}} -60 {base - 90} 0 0 0.3 0.3 {{}}\n")
        local = [net for net in self.nets()
                 if net not in ("vdd", "vss") and not any(net == port and direction == "in"
                                                         for port, direction in self.ports)]
        caps = list(self.caps)
        for index, net in enumerate(local):
            caps.append((f"CW{index + 1}", "\\{cwire\\}", net, "vss", f"wire load on {net}"))
        for index, (name, value, p, m, comment) in enumerate(caps):
            x = (index % (self.columns * 2)) * 180
            y = base + (index // (self.columns * 2)) * 160
            lines.append(f"C {{cap.sym}} {x} {y} 0 0 {{name={name} value={value}}}\n")
            lab(x, y - 30, p)
            lab(x, y + 30, m)
            lines.append(f"T {{{comment}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}\n")

        with open(path, "w") as handle:
            handle.write("".join(lines))

# ============================================================================
# schgen.py              writes xschem leaf schematics from device lists
# ============================================================================

class Sheet:
    def __init__(self, name, title, ports):
        self.name = name
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        rule = "=" * 60
        self.lines += [f"T {{{rule}}} 0 -260 0 0 0.3 0.3 {{}}",
                       f"T {{{name:<20}{title}}} 0 -230 0 0 0.3 0.3 {{}}",
                       f"T {{{rule}}} 0 -200 0 0 0.3 0.3 {{}}"]
        self.label = 0
        self.nets = set()
        self.ports = set()
        for index, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}pin.sym}} {index * 120} -120 0 0 {{name=p{index + 1} lab={net}}}")
            self.ports.add(net)
        self.row = 0
        self.column = 0
        self.y0 = 100

    def pin(self, x, y, net, flip=1):
        self.label += 1
        self.nets.add(net)
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def section(self, title):
        if self.column:
            self.row += 1
            self.column = 0
        y = self.y0 + self.row * 200
        self.lines.append(f"T {{---- {title} ----}} -40 {y - 90} 0 0 0.25 0.25 {{}}")

    def place(self):
        x = self.column * 360
        y = self.y0 + self.row * 200
        self.column += 1
        if self.column == 6:
            self.column = 0
            self.row += 1
        return x, y

    def fet(self, kind, name, model, nfin, d, g, s, note, l="20n", b=None):
        x, y = self.place()
        b = b or ("vss" if kind == "n" else "vdd")
        self.lines.append(f"C {{{kind}fet.sym}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}")
        self.pin(x - 20, y, g, flip=0)
        self.pin(x + 20, y - 30, d)
        self.pin(x + 20, y + 30, s)
        self.pin(x + 20, y, b)
        self.lines.append(f"T {{{note}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")

    def cap(self, name, value, p, m="vss", note=None):
        x, y = self.place()
        self.lines.append(f"C {{cap.sym}} {x} {y} 0 0 {{name={name} value=\\{{{value}\\}}}}")
        self.pin(x, y - 30, p)
        self.pin(x, y + 30, m)
        if note:
            self.lines.append(f"T {{{note}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")

    def wire_loads(self, skip=()):
        local = sorted(self.nets - self.ports - {"vdd", "vss"} - set(skip))
        outputs = sorted(net for net in self.ports if net in self.outputs)
        self.section("wire loads")
        for index, net in enumerate(outputs + local):
            self.cap(f"CW{index + 1}", "cwire", net)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")

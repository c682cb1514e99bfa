"""Column runs for the command benches: the deck, and a row-by-row runner.

The column is driven by the bench row phases. Its input is either the bench
pixel or a driven column, a source through 10 kOhm whose levels before and
after the reset are set row by row.
"""

import os

from . import levels, ngsession, steady as steady_state
from .steady import FIRST_ROW, PERIOD, ROOT

ROW_DONE = 5.6e-6  # after the end of SHARE
WAVES = ("col", "out", "s1", "s2", "rd1", "share")

TRIM_BITS = 5


def deck(header, netlist, source, code=16, iph_pa=0.0, pd_start=None, levels_v=(0.5, 0.5), stop=400e-6):
    """Text of the session deck. source is 'pixel' or 'driven'."""
    with open(header) as handle:
        lines = ["* gritta column session", handle.read(), ".option reltol=1e-4 itl1=1000"]
    lines += [f".include {path}" for path in (
        netlist,
        os.path.join(ROOT, "spice", "column_analog.spice"),
        os.path.join(ROOT, "benches", "phases.spice"),
        os.path.join(ROOT, "benches", "reference.spice"),
    )]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Xref ibias vdd 0 reference",
        "Xcol col out ibias s1 s2 share rd1 rd2 load_en trim0 trim1 trim2 trim3 trim4 vdd 0 column_analog",
        f"Xphase s1 s2 share rd1 rd2 pix_sel pix_rst load_en vdd 0 phases t0={FIRST_ROW}",
        "Cline col 0 1p",
        "Cnext out 0 2p",
    ]
    for bit in range(TRIM_BITS):
        high = (code >> bit) & 1
        lines += [f"Vtrim{bit} trim{bit}_src 0 {{{high}*vdd}}", f"Rtrim{bit} trim{bit}_src trim{bit} 1k"]
    if source == "pixel":
        lines += [
            f".include {os.path.join(ROOT, 'benches', 'photodiode.spice')}",
            f".include {os.path.join(ROOT, 'benches', 'pixel3t.spice')}",
            "Vpix vpix 0 {vdd}",
            f"Viph iph 0 {iph_pa}",
            "Xpix col pix_sel pix_rst iph vpix 0 pixel3t",
        ]
        if pd_start is not None:
            lines.append(f".ic v(xpix.pd)={pd_start}")
    elif source == "driven":
        # The driven column steps from level1 to level2 over the reset and back after SHARE.
        lines += [
            f"Vlevel1 level1 0 {levels_v[0]}",
            f"Vlevel2 level2 0 {levels_v[1]}",
            f"Vwindow window 0 PULSE(0 1 {FIRST_ROW + 1.1e-6} 100n 100n {4.3e-6} {PERIOD})",
            "Bcolumn drive 0 V = v(level1) + (v(level2) - v(level1))*v(window)",
            "Rcolumn drive col 10k",
        ]
    else:
        raise ValueError(f"unknown source {source!r}")
    lines += [
        ".save " + " ".join(f"v({name})" for name in WAVES),
        f".tran 2n {stop} 0 100n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class RowRunner:
    """Runs the session one row at a time and returns each row's levels."""

    def __init__(self, session, vdd, folder):
        self.session = session
        self.vdd = vdd
        self.folder = folder
        self.index = 0

    def set_code(self, code):
        if not 0 <= code < (1 << TRIM_BITS):
            raise ValueError(f"trim code {code} out of range")
        for bit in range(TRIM_BITS):
            self.session.command(f"alter vtrim{bit} dc = {((code >> bit) & 1) * self.vdd}")

    def set_levels(self, level1, level2):
        self.session.command(f"alter vlevel1 dc = {level1}")
        self.session.command(f"alter vlevel2 dc = {level2}")

    def offset_mv(self, code):
        """DC-level error of the next row at a code, in mV."""
        self.set_code(code)
        return self.next_row().dc_error * 1e3

    def trim(self, start_code=16):
        """Prime one row at start_code, then run the production trim search."""
        from . import trim as trim_search
        self.set_code(start_code)
        self.next_row()
        return trim_search.search(self.offset_mv)

    def next_row(self):
        start = FIRST_ROW + self.index * PERIOD
        self.session.run_until(start + ROW_DONE, started=self.index > 0)
        path = os.path.join(self.folder, "rows.raw")
        self.session.command(f"write {path} " + " ".join(f"v({name})" for name in WAVES))
        row = levels.raw_rows(path, self.vdd, self.index + 1)[1][-1]
        if abs(row.t_s1 - (start + 1e-6)) > 50e-9:
            raise levels.LevelError(f"row {self.index} not where it was expected")
        self.index += 1
        return row


def open_session(source, folder, **options):
    """Write the deck for this corner and sample, and load it into a new session."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ngsession.SessionError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, f"{source}.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, source, **options))
    session = ngsession.Session(log_path=os.path.join(folder, "ngspice.log"))
    session.load(path)
    return RowRunner(session, vdd, folder)


def steady(iph_pa, folder):
    """Steady level of the bench pixel (steady.Steady) at this corner and sample."""
    return steady_state.level(iph_pa, os.path.join(folder, f"steady_{iph_pa:g}"),
                              os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])

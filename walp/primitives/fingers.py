from dataclasses import dataclass

from walp.primitives import rules as r


@dataclass(frozen=True)
class Column:
    """Contact column of one source or drain region, for fingers of one width."""

    licon_rows: int
    licon_y0: float
    licon_y1: float
    mcon_rows: int
    mcon_y0: float
    mcon_y1: float

    @classmethod
    def across(cls, width):
        rows = max(1, r.fit(width - 2 * r.LICON_DIFF_ENCLOSURE, r.LICON, r.LICON_SPACE))
        span = rows * r.LICON + (rows - 1) * r.LICON_SPACE
        licon_y0 = r.snap_down((width - span) / 2)
        licon_y1 = r.snap(licon_y0 + span)
        mcon_rows = max(1, r.fit(span, r.MCON, r.MCON_SPACE))
        mcon_span = mcon_rows * r.MCON + (mcon_rows - 1) * r.MCON_SPACE
        mcon_y0 = r.snap_down((licon_y0 + licon_y1 - mcon_span) / 2)
        return cls(rows, licon_y0, licon_y1, mcon_rows, mcon_y0, r.snap(mcon_y0 + mcon_span))

    def draw(self, drawing, x0):
        """Licon, li and mcon of the region that starts at x0; returns the metal 1 strip over them."""
        contact_x0 = x0 + r.LICON_DIFF_ENCLOSURE
        for row in range(self.licon_rows):
            y = self.licon_y0 + row * (r.LICON + r.LICON_SPACE)
            drawing.rect("licon1", contact_x0, y, contact_x0 + r.LICON, y + r.LICON)
        li_y0 = self.licon_y0 - r.LI_ENCLOSURE_END
        li_y1 = max(self.licon_y1 + r.LI_ENCLOSURE_END, li_y0 + r.LI_MIN_LENGTH)
        drawing.rect("li1", contact_x0, li_y0, contact_x0 + r.LI_WIDTH, li_y1)
        for row in range(self.mcon_rows):
            y = self.mcon_y0 + row * (r.MCON + r.MCON_SPACE)
            drawing.rect("mcon", contact_x0, y, contact_x0 + r.MCON, y + r.MCON)

        strip_width = r.VIA + 2 * r.MET1_VIA_ENCLOSURE
        strip_x0 = r.snap(x0 + (r.DIFF_EXTENSION - strip_width) / 2)
        return (
            strip_x0,
            self.mcon_y0 - r.MET1_MCON_ENCLOSURE_END,
            strip_x0 + strip_width,
            self.mcon_y1 + r.MET1_MCON_ENCLOSURE_END,
        )


def contact_bar(drawing, gate_x, length, contact_y0):
    """Poly bar across the gates that start at gate_x, contacted up to metal 1; returns the metal 1 bar.

    The bar is symmetric about its contact row, so it serves above or below the diffusion.
    """
    contact_y1 = contact_y0 + r.LICON
    contact_x = [r.snap(x + length / 2 - r.LICON / 2) for x in gate_x]
    bar_x0 = min(gate_x[0], contact_x[0] - r.LICON_POLY_ENCLOSURE_END)
    bar_x1 = max(gate_x[-1] + length, contact_x[-1] + r.LICON + r.LICON_POLY_ENCLOSURE_END)
    drawing.rect("poly", bar_x0, contact_y0 - r.LICON_POLY_ENCLOSURE, bar_x1, contact_y1 + r.LICON_POLY_ENCLOSURE)
    for x in contact_x:
        drawing.rect("licon1", x, contact_y0, x + r.LICON, contact_y1)
    drawing.rect(
        "npc",
        contact_x[0] - r.NPC_ENCLOSURE,
        contact_y0 - r.NPC_ENCLOSURE,
        contact_x[-1] + r.LICON + r.NPC_ENCLOSURE,
        contact_y1 + r.NPC_ENCLOSURE,
    )

    li_x0 = contact_x[0] - r.LI_ENCLOSURE_END
    li_x1 = max(contact_x[-1] + r.LICON + r.LI_ENCLOSURE_END, li_x0 + r.LI_MIN_LENGTH)
    drawing.rect("li1", li_x0, contact_y0, li_x1, contact_y1)
    mcons = r.fit(li_x1 - li_x0, r.MCON, r.MCON_SPACE)
    mcon_span = mcons * r.MCON + (mcons - 1) * r.MCON_SPACE
    mcon_x0 = r.snap_down((li_x0 + li_x1 - mcon_span) / 2)
    for i in range(mcons):
        x = mcon_x0 + i * (r.MCON + r.MCON_SPACE)
        drawing.rect("mcon", x, contact_y0, x + r.MCON, contact_y1)
    return drawing.rect(
        "met1",
        li_x0 - r.MET1_MCON_ENCLOSURE,
        contact_y0 - r.MET1_MCON_ENCLOSURE_END,
        li_x1 + r.MET1_MCON_ENCLOSURE,
        contact_y1 + r.MET1_MCON_ENCLOSURE_END,
    )

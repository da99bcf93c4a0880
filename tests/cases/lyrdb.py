"""Reading a check's .lyrdb back in tests: every item as (category, cell, note, marker Region)."""
import klayout.db as db
import klayout.rdb as rdb


def items(path, rule=None):
    """[(category, cell, note, Region of the marker in nm)] of the report (of `rule` only)."""
    rep = rdb.ReportDatabase()
    rep.load(str(path))
    out = []
    for it in rep.each_item():
        cat = rep.category_by_id(it.category_id()).name()
        if rule is not None and cat != rule:
            continue
        note, shape = "", db.Region()
        for v in it.each_value():
            if v.is_string():
                note = v.string()
            elif v.is_polygon():
                shape.insert(v.polygon().to_itype(0.001))
        out.append((cat, rep.cell_by_id(it.cell_id()).name(), note, shape))
    return out

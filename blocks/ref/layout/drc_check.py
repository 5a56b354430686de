"""Count the violations in a KLayout DRC report (.lyrdb), reading it strictly.

usage: python drc_check.py REPORT.lyrdb [REPORT.lyrdb ...] --cell NAME [--require RULE,RULE,...]
Prints one line per rule with violations ("  RULE  N"), then "RULES n" (rules the report holds) and
"TOTAL n". Exit 0 when the reports were read in full (whatever the count), 2 when a report cannot be
read as a whole DRC report of cell NAME: missing, cut short, a line that is not part of the report's
structure, an element this reader does not know, an item of an unknown rule or cell, a report of
another top cell, a report with no rules at all (the deck did not run), or reports that together do
not list every rule of --require (a part of the deck, such as the antenna rules, did not run). None
of these reads as zero violations.
"""
import argparse
import sys
import xml.etree.ElementTree as ET

ROOT_TAGS = {"description", "original-file", "generator", "top-cell", "tags", "categories", "cells", "items"}
NEEDED = ("top-cell", "categories", "cells", "items")
CATEGORY_TAGS = {"name", "description", "categories"}
CELL_TAGS = {"name", "variant", "layout-name", "references"}
ITEM_TAGS = {"tags", "category", "cell", "visited", "multiplicity", "comment", "image", "values"}
# elements whose text is data; every other element holds only elements and blank space
LEAVES = {"description", "original-file", "generator", "top-cell", "name", "variant", "layout-name",
          "category", "cell", "visited", "multiplicity", "comment", "image", "value", "tag",
          "parent", "trans"}
# a cell's references (where a sub-cell with an item sits in its parent): <ref> with these
REF_TAGS = {"parent", "trans"}


class Bad(Exception):
    pass


def blank(s):
    return s is None or not s.strip()


def check_text(el, path):
    """No stray text anywhere: text only inside leaf elements."""
    for e in el.iter():
        if e.tag not in LEAVES and not blank(e.text):
            raise Bad("%s: stray text in <%s>: %r" % (path, e.tag, e.text.strip()[:60]))
        if e is not el and not blank(e.tail):
            raise Bad("%s: stray text after <%s>: %r" % (path, e.tag, e.tail.strip()[:60]))


def categories(el, prefix, out, path):
    for c in el:
        if c.tag != "category":
            raise Bad("%s: unknown element <%s> among the rules" % (path, c.tag))
        extra = {x.tag for x in c} - CATEGORY_TAGS
        if extra:
            raise Bad("%s: unknown element(s) %s in a rule" % (path, sorted(extra)))
        name = c.findtext("name")
        if blank(name):
            raise Bad("%s: a rule without a name" % path)
        full = prefix + name.strip().strip("'\"")
        out.add(full)
        sub = c.find("categories")
        if sub is not None:
            categories(sub, full + ".", out, path)


def read(path, cell):
    try:
        root = ET.parse(path).getroot()
    except FileNotFoundError:
        raise Bad("no DRC report %s" % path)
    except ET.ParseError as e:
        raise Bad("%s cannot be read as a DRC report (cut short or garbled): %s" % (path, e))
    if root.tag != "report-database":
        raise Bad("%s: root element <%s>, not <report-database>" % (path, root.tag))
    check_text(root, path)
    tags = [c.tag for c in root]
    unknown = sorted(set(tags) - ROOT_TAGS)
    if unknown:
        raise Bad("%s: unknown element(s) %s in the report" % (path, unknown))
    for need in NEEDED:
        if tags.count(need) != 1:
            raise Bad("%s: %d <%s> sections, expected 1 (report incomplete)" % (path, tags.count(need), need))
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise Bad("%s is a report of cell '%s', not '%s'" % (path, top, cell))
    rules = set()
    categories(root.find("categories"), "", rules, path)
    if not rules:
        raise Bad("%s holds no rules: the deck did not run" % path)
    cells = set()
    for c in root.find("cells"):
        if c.tag != "cell" or {x.tag for x in c} - CELL_TAGS:
            raise Bad("%s: unknown element in the cell list (<%s>)" % (path, c.tag))
        for refs in c.findall("references"):
            for r in refs:
                if r.tag != "ref" or {x.tag for x in r} - REF_TAGS or blank(r.findtext("parent")):
                    raise Bad("%s: unknown or incomplete cell reference (<%s>)" % (path, r.tag))
        cells.add((c.findtext("name") or "").strip())
    counts = {}
    for it in root.find("items"):
        if it.tag != "item":
            raise Bad("%s: unknown element <%s> among the items" % (path, it.tag))
        extra = {x.tag for x in it} - ITEM_TAGS
        if extra:
            raise Bad("%s: unknown element(s) %s in an item" % (path, sorted(extra)))
        cat = (it.findtext("category") or "").strip().strip("'\"")
        if cat not in rules:
            raise Bad("%s: an item of rule '%s', which the report does not list" % (path, cat))
        where = (it.findtext("cell") or "").strip()
        if where not in cells:
            raise Bad("%s: an item in cell '%s', which the report does not list" % (path, where))
        mult = (it.findtext("multiplicity") or "1").strip()
        if not mult.isdigit():
            raise Bad("%s: an item with multiplicity '%s'" % (path, mult))
        counts[cat] = counts.get(cat, 0) + 1
    return rules, counts


def main():
    ap = argparse.ArgumentParser(description="violations in KLayout DRC reports, read strictly")
    ap.add_argument("reports", nargs="+")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--require", default="", help="rules every run must list, comma-separated")
    a = ap.parse_args()
    total = 0
    nrules = 0
    listed = set()
    try:
        for p in a.reports:
            rules, counts = read(p, a.cell)
            nrules += len(rules)
            listed |= rules
            for k in sorted(counts):
                print("  %-28s %d" % (k, counts[k]))
                total += counts[k]
        need = [r for r in a.require.split(",") if r.strip()]
        missing = [r for r in need if r.strip() not in listed]
        if missing:
            raise Bad("the report lists no rule %s: that part of the deck did not run (%d of %d required rules missing)"
                      % (", ".join(missing[:6]) + (" ..." if len(missing) > 6 else ""), len(missing), len(need)))
    except Bad as e:
        print("DRC report unreadable: %s" % e)
        return 2
    print("RULES %d" % nrules)
    print("TOTAL %d" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main())

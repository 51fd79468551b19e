"""reStructuredText tables, and generated tables spliced into a hand-written document."""

from pathlib import Path

BEGIN = ".. tables begin"
END = ".. tables end"


class SpliceError(Exception):
    pass


def list_table(header, rows, title=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def splice(tables, doc):
    """Copy the generated tables into the document between its markers."""
    text = Path(doc).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SpliceError(f"{doc}: needs one '{BEGIN}' line and one '{END}' line after it")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END):]
    Path(doc).write_text(f"{head}{BEGIN}\n\n{Path(tables).read_text()}\n{tail}")


def spliced(doc):
    """The generated part of a document, as splice wrote it."""
    text = Path(doc).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SpliceError(f"{doc}: needs one '{BEGIN}' line and one '{END}' line after it")
    return text[text.index(BEGIN) + len(BEGIN):text.index(END)].strip("\n") + "\n"


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="characterize.rst", description="copy generated tables into a document")
    parser.add_argument("tables")
    parser.add_argument("doc")
    arguments = parser.parse_args(argv)
    try:
        splice(arguments.tables, arguments.doc)
    except (SpliceError, OSError) as error:
        sys.stderr.write(f"characterize.rst: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

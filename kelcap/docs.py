"""Generated documents: text and reStructuredText tables, PNG charts and a staged write of a file set."""

import io
import os
from pathlib import Path


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in (header, *body):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def text_table(header, body):
    """Right-aligned columns, two spaces apart."""
    rows = [header, *body]
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    return ["  ".join(value.rjust(width) for value, width in zip(row, widths)) for row in rows]


def png(figure, comment, dpi):
    """PNG bytes without the Software stamp, so a regenerated chart compares equal."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi, metadata={"Software": None, "Comment": comment})
    return buffer.getvalue()


def write(files, folder):
    """Stages every file beside its final name before replacing any, so a failed write leaves the old ones."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, content in files.items():
            temporary = folder / f".{name}.tmp"
            temporary.write_bytes(content)
            staged.append((temporary, folder / name))
        for temporary, path in staged:
            os.replace(temporary, path)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [folder / name for name in files]

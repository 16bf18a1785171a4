"""Reports whose sections are written by different commands: each rewrites its own.

A report is its first line (which names its generators), a title, and `## ` sections
in a fixed order; a section not written yet reads NOT_RUN.
"""

from __future__ import annotations

from pathlib import Path

NOT_RUN = "Not run yet."


def read_sections(path, headings) -> dict[str, str]:
    """{heading: body} of the sections of `path` among `headings`."""
    path = Path(path)
    if not path.is_file():
        return {}
    bodies: dict[str, list[str]] = {}
    current = None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            current = line.strip() if line.strip() in headings else None
            if current:
                bodies[current] = []
        elif current:
            bodies[current].append(line)
    return {heading: "\n".join(lines).strip() for heading, lines in bodies.items()}


def update_report(path, first_line: str, title: str, headings, heading: str,
                  body: str) -> Path:
    """Rewrite one section of the report at `path`, keeping the others."""
    if heading not in headings:
        raise ValueError(f"{heading!r} is not a section of {path}")
    path = Path(path)
    sections = read_sections(path, headings)
    sections[heading] = body.strip()
    parts = [first_line, title]
    parts += [f"{name}\n\n{sections.get(name) or NOT_RUN}" for name in headings]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(parts) + "\n")
    return path

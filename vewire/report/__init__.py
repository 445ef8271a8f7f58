"""Report writers, side by side: text tables, markdown reports and titled PNGs of what the science
modules measured. Nothing here computes a result; each module renders one command's or study's output."""
from pathlib import Path

TEMPLATES = Path(__file__).parent / "templates"


def fill(name, **values):
    """The markdown template `templates/<name>` with its `{{placeholders}}` filled (every one must be given)."""
    from ..spice.deck import render_text, template_text
    return render_text(template_text(TEMPLATES, name), TEMPLATES / name, **values)

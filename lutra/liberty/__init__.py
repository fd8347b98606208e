# ---------------------------------------------------------------------------
# __init__.py  Liberty tree, parser, writer and library builder
# ---------------------------------------------------------------------------
from .build import cell_group, check_size, library_text
from .header import Thresholds, comment_digest, kit_header, stamp, thresholds
from .merge import check_digest, merge, subset
from .parser import parse, parse_file
from .tree import Attribute, Complex, Group, LibertyError
from .writer import write

__all__ = [
    "Attribute", "Complex", "Group", "LibertyError", "Thresholds",
    "cell_group", "check_digest", "check_size", "comment_digest", "kit_header",
    "library_text", "merge", "parse", "parse_file", "stamp", "subset", "thresholds", "write",
]

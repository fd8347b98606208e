# ---------------------------------------------------------------------------
# __init__.py  Liberty tree, parser, editor, writer and library builder
# ---------------------------------------------------------------------------
from . import tables
from .build import cell_group, check_size, library_text
from .edit import convert, scale
from .header import (Thresholds, comment_digest, comment_settings, kit_header, kit_library,
                     match_header, read_header, stamp, thresholds)
from .merge import check_digest, check_file, check_settings, merge, merge_checked, subset
from .parser import parse, parse_file
from .tables import Table, check_tables, table
from .tree import Attribute, Complex, Group, LibertyError
from .writer import write

__all__ = [
    "Attribute", "Complex", "Group", "LibertyError", "Table", "Thresholds",
    "cell_group", "check_digest", "check_file", "check_size", "check_settings",
    "check_tables", "comment_digest", "comment_settings",
    "convert", "kit_header", "kit_library", "library_text", "match_header", "merge",
    "merge_checked", "parse", "parse_file", "read_header", "scale", "stamp", "subset", "table",
    "tables", "thresholds", "write",
]

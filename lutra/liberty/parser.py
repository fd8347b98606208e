# ---------------------------------------------------------------------------
# parser.py  LALR parser for Liberty text
# ---------------------------------------------------------------------------
"""Liberty parser.

Comments (/* */ and //) and backslash line continuations are dropped by the
lexer, so a file written back from the tree carries no comments. Quoted
strings are kept exactly as written, including any escapes and continued
lines inside them. A line break inside a string must be continued with a
backslash. Numbers stay as their decimal text. `define (...)` statements
are ordinary complex attributes in the tree.

As in OpenSTA's reader, semicolons after attributes and groups are
optional, values of a complex attribute may be separated by blanks instead
of commas, and names may carry a bus range (D[3:0]). Unquoted expressions
with blanks (A & B) and variable statements (x = 1) are refused.

A parsed library has its tables checked against their indices (see
tables.check_tables), so a values row of the wrong length fails at parse
time with the line of its group.
"""
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tables import check_tables
from .tree import Attribute, Complex, Group, LibertyError

GRAMMAR = r"""
start     : group
group     : WORD "(" [arguments] ")" "{" statement* "}" ";"*
?statement: group | simple | complex
simple    : WORD ":" value ";"*
complex   : WORD "(" [arguments] ")" ";"*
arguments : value (","? value)*
?value    : STRING | WORD

STRING       : /"(?:[^"\\\n]|\\[\s\S])*"/
WORD         : /(?:\[\d+:\d+\]|[^\s"(){}:;,\\\/]|\/(?![\/*]))+/
BLOCKCOMMENT : /\/\*[\s\S]*?\*\//
LINECOMMENT  : /\/\/[^\n]*/
CONTINUATION : /\\[ \t]*\r?\n/
SPACE        : /[ \t\f\r\n]+/

%ignore BLOCKCOMMENT
%ignore LINECOMMENT
%ignore CONTINUATION
%ignore SPACE
"""

READABLE = {
    "LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'",
    "COLON": "':'", "SEMICOLON": "';'", "COMMA": "','",
    "WORD": "a name or value", "STRING": "a quoted string", "$END": "end of file",
}


class _Build(Transformer):
    def start(self, items):
        return items[0]

    def group(self, items):
        kind, arguments, *children = items
        return Group(str(kind), [str(item) for item in arguments or []], children,
                     line=kind.line, column=kind.column)

    def simple(self, items):
        return Attribute(str(items[0]), str(items[1]))

    def complex(self, items):
        name, values = items[0], items[1] or []
        return Complex(str(name), [str(item) for item in values], line=name.line,
                       column=name.column, positions=[(item.line, item.column) for item in values])

    def arguments(self, items):
        return list(items)


_parser = Lark(GRAMMAR, parser="lalr", lexer="contextual", transformer=_Build(),
               maybe_placeholders=True)


def _expected(names) -> str:
    return ", ".join(sorted(READABLE.get(name, name) for name in names)) or "nothing"


def _accepted(error) -> set:
    """Tokens the parser would have shifted, which is narrower than lark's own list."""
    try:
        return set(error.interactive_parser.accepts()) or set(error.expected)
    except Exception:
        return set(error.expected)


def _end(text: str) -> str:
    """line:column just past the last character."""
    lines = text.split("\n")
    return f"{len(lines)}:{len(lines[-1]) + 1}"


def _syntax(text: str, source: str) -> Group:
    try:
        return _parser.parse(text)
    except UnexpectedCharacters as error:
        raise LibertyError(f"{source}:{error.line}:{error.column}: unexpected character "
                           f"{text[error.pos_in_stream]!r}, expected {_expected(error.allowed or ())}") from None
    except UnexpectedEOF as error:
        raise LibertyError(f"{source}:{_end(text)}: unexpected end of file, expected "
                           f"{_expected(error.expected)}") from None
    except UnexpectedToken as error:
        expected = _accepted(error)
        if error.token.type == "$END":
            raise LibertyError(f"{source}:{_end(text)}: unexpected end of file, expected "
                               f"{_expected(expected)}") from None
        raise LibertyError(f"{source}:{error.line}:{error.column}: unexpected "
                           f"{error.token!s:.40}, expected {_expected(expected)}") from None
    except UnexpectedInput as error:
        raise LibertyError(f"{source}:{error.line}:{error.column}: {error}") from None


def parse(text: str, source: str = "<text>") -> Group:
    tree = _syntax(text, source)
    if tree.kind == "library":
        check_tables(tree, source)
    return tree


def parse_file(path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))

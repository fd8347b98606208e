# ---------------------------------------------------------------------------
# parser.py  LALR parser for Liberty text
# ---------------------------------------------------------------------------
"""Liberty parser.

Comments (/* */ and //) and backslash line continuations are dropped by the
lexer, so a file written back from the tree carries no comments. Quoted
strings are kept exactly as written, including any escapes and continued
lines inside them. `define (...)` statements are ordinary complex
attributes in the tree.
"""
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tree import Attribute, Complex, Group, LibertyError

GRAMMAR = r"""
start     : group
group     : WORD "(" [arguments] ")" "{" statement* "}"
?statement: group | simple | complex
simple    : WORD ":" value ";"
complex   : WORD "(" [arguments] ")" ";"
arguments : value ("," value)*
?value    : STRING | WORD

STRING       : /"(?:[^"\\]|\\[\s\S])*"/
WORD         : /(?:[^\s"(){}:;,\\\/]|\/(?![\/*]))+/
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
        return Group(str(kind), arguments or [], children)

    def simple(self, items):
        return Attribute(str(items[0]), str(items[1]))

    def complex(self, items):
        return Complex(str(items[0]), items[1] or [])

    def arguments(self, items):
        return [str(item) for item in items]


_parser = Lark(GRAMMAR, parser="lalr", lexer="basic", transformer=_Build(),
               maybe_placeholders=True)


def _expected(names) -> str:
    return ", ".join(sorted(READABLE.get(name, name) for name in names)) or "nothing"


def parse(text: str, source: str = "<text>") -> Group:
    try:
        return _parser.parse(text)
    except UnexpectedCharacters as error:
        raise LibertyError(f"{source}:{error.line}:{error.column}: unexpected character "
                           f"{text[error.pos_in_stream]!r}, expected {_expected(error.allowed or ())}") from None
    except UnexpectedEOF as error:
        raise LibertyError(f"{source}: unexpected end of file, expected "
                           f"{_expected(error.expected)}") from None
    except UnexpectedToken as error:
        if error.token.type == "$END":
            raise LibertyError(f"{source}: unexpected end of file, expected "
                               f"{_expected(error.expected)}") from None
        raise LibertyError(f"{source}:{error.line}:{error.column}: unexpected "
                           f"{error.token!s:.40}, expected {_expected(error.expected)}") from None
    except UnexpectedInput as error:
        raise LibertyError(f"{source}:{error.line}:{error.column}: {error}") from None


def parse_file(path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))

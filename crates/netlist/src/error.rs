//! The one error type: every problem is reported as `file:line: message` on one line.
use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParseError {
    pub file: String,
    /// 1-based line of the first physical line of the offending statement; 0 when not tied to a line.
    pub line: usize,
    pub msg: String,
}

impl ParseError {
    pub fn new(file: &str, line: usize, msg: impl Into<String>) -> Self {
        // Newlines would break the one-line contract, so they are folded here once for all callers.
        ParseError { file: file.to_string(), line, msg: msg.into().replace('\n', " ") }
    }
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.msg)
    }
}

impl std::error::Error for ParseError {}

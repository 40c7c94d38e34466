//! Physical lines -> logical statements: joins `+` continuations, drops `*` comment lines
//! (including `*.PININFO`) and `$`/`;` trailing comments, keeps the first physical line number.

pub struct Statement {
    pub line: usize,
    pub text: String,
}

/// Strip an inline comment. `$` only starts a comment after whitespace, because KLayout names
/// devices and nets `M$1`, `$5`.
fn strip_inline(line: &str) -> &str {
    let b = line.as_bytes();
    for i in 0..b.len() {
        if (b[i] == b'$' || b[i] == b';') && (i == 0 || b[i - 1] == b' ' || b[i - 1] == b'\t') {
            return &line[..i];
        }
    }
    line
}

pub fn statements(text: &str) -> Vec<Statement> {
    let mut out: Vec<Statement> = Vec::new();
    for (idx, raw) in text.lines().enumerate() {
        let lineno = idx + 1;
        let t = raw.trim_start();
        if t.starts_with('*') {
            continue;
        }
        let t = strip_inline(t).trim_end();
        if t.is_empty() {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.text.push(' ');
                last.text.push_str(rest.trim());
                continue;
            }
            // A leading `+` with nothing to continue: keep it so the parser reports it.
        }
        out.push(Statement { line: lineno, text: t.to_string() });
    }
    out
}

/// Split a statement into tokens. `key = value` is glued into `key=value`; parentheses and
/// quotes around parameter values are dropped.
pub fn tokens(text: &str) -> Vec<String> {
    let spaced = text.replace('(', " ").replace(')', " ").replace(',', " ");
    let raw: Vec<&str> = spaced.split_whitespace().collect();
    let mut out: Vec<String> = Vec::new();
    let mut i = 0;
    while i < raw.len() {
        let t = raw[i];
        if t == "=" && !out.is_empty() && i + 1 < raw.len() {
            let last = out.pop().unwrap_or_default();
            out.push(format!("{}={}", last, raw[i + 1]));
            i += 2;
            continue;
        }
        if t.ends_with('=') && t.len() > 1 && i + 1 < raw.len() {
            out.push(format!("{}{}", t, raw[i + 1]));
            i += 2;
            continue;
        }
        if t.starts_with('=') && t.len() > 1 && !out.is_empty() {
            let last = out.pop().unwrap_or_default();
            out.push(format!("{}{}", last, t));
            i += 1;
            continue;
        }
        out.push(t.to_string());
        i += 1;
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn continuation_and_comments() {
        let s = statements("* c\nM1 a b\n+ c d $ note\n\n*.PININFO A:I\nM$2 x y ; z\n");
        assert_eq!(s.len(), 2);
        assert_eq!(s[0].text, "M1 a b c d");
        assert_eq!(s[0].line, 2);
        assert_eq!(s[1].text, "M$2 x y");
        assert_eq!(s[1].line, 6);
    }
    #[test]
    fn glue_params() {
        assert_eq!(tokens("X1 a b sub w = 1u l= 2u m =3"), vec!["X1", "a", "b", "sub", "w=1u", "l=2u", "m=3"]);
    }
}

//! SPICE numbers with SI suffixes (`740.00n`, `1.12u`, `0.74U`, `7.4e-07`, `1meg`).

/// Value of a SPICE number in SI base units, or None if it is not a number.
/// Trailing unit letters after the scale suffix (`1.2uF`, `10kOhm`) are ignored, as SPICE does.
pub fn parse_value(s: &str) -> Option<f64> {
    let s = s.trim().trim_matches(|c| c == '\'' || c == '"').to_ascii_lowercase();
    let bytes = s.as_bytes();
    let mut end = 0;
    // Longest numeric prefix: sign, digits, dot, exponent.
    let mut seen_digit = false;
    let mut i = 0;
    if i < bytes.len() && (bytes[i] == b'+' || bytes[i] == b'-') { i += 1; }
    while i < bytes.len() && (bytes[i].is_ascii_digit() || bytes[i] == b'.') {
        if bytes[i].is_ascii_digit() { seen_digit = true; }
        i += 1;
        end = i;
    }
    if !seen_digit { return None; }
    // Exponent only if followed by digits (so "1e" is not eaten; "e" is no SI suffix anyway).
    if i < bytes.len() && bytes[i] == b'e' {
        let mut j = i + 1;
        if j < bytes.len() && (bytes[j] == b'+' || bytes[j] == b'-') { j += 1; }
        let k = j;
        while j < bytes.len() && bytes[j].is_ascii_digit() { j += 1; }
        if j > k { end = j; }
    }
    let num: f64 = s[..end].parse().ok()?;
    let rest = &s[end..];
    if rest.starts_with("mil") {
        return Some(num * 25.4e-6);
    }
    // Decimal exponent of the suffix; negative ones divide so that 1.5f is exactly 1.5e-15.
    let exp: i32 = if rest.starts_with("meg") { 6 } else {
        match rest.chars().next() {
            None => 0,
            Some('t') => 12, Some('g') => 9, Some('k') => 3, Some('m') => -3,
            Some('u') => -6, Some('n') => -9, Some('p') => -12, Some('f') => -15, Some('a') => -18,
            Some(c) if c.is_ascii_alphabetic() => 0,
            Some(_) => return None,
        }
    };
    let v = if exp >= 0 { num * 10f64.powi(exp) } else { num / 10f64.powi(-exp) };
    if v.is_finite() { Some(v) } else { None }
}

#[cfg(test)]
mod tests {
    use super::*;
    fn nm(s: &str) -> i64 { (parse_value(s).unwrap() * 1e9).round() as i64 }
    #[test]
    fn suffixes() {
        assert_eq!(nm("740.00n"), 740);
        assert_eq!(nm("1.12u"), 1120);
        assert_eq!(nm("0.74u"), 740);
        assert_eq!(nm("0.74U"), 740);
        assert_eq!(nm("7.4e-07"), 740);
        assert_eq!(nm("130.00n"), 130);
        assert_eq!(parse_value("1meg"), Some(1e6));
        assert_eq!(parse_value("2.176e-13"), Some(2.176e-13));
        assert_eq!(parse_value("1.5fF"), Some(1.5e-15));
        assert_eq!(parse_value("x1"), None);
        assert_eq!(parse_value("1.0/2"), None);
        assert_eq!(parse_value(""), None);
    }
}

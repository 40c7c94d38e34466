//! Pseudo-random stimulus bits, written to a file that both the Verilog bench and the
//! ngspice deck generator read (the one source of the stimulus).
use crate::Result;
use std::path::Path;

/// Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1 (maximal length), output = bit 0.
pub fn lfsr16(seed: u16, n: usize) -> Vec<u8> {
    let mut s = if seed == 0 { 0xACE1 } else { seed };
    let mut v = Vec::with_capacity(n);
    for _ in 0..n {
        v.push((s & 1) as u8);
        let b = (s ^ (s >> 2) ^ (s >> 3) ^ (s >> 5)) & 1;
        s = (s >> 1) | (b << 15);
    }
    v
}

/// Writes one bit per line, with a `//` header that $readmemb skips.
pub fn write(path: &Path, bits: &[u8], what: &str) -> Result<()> {
    let mut s = format!("// {what}\n");
    for b in bits {
        s.push_str(if *b == 0 { "0\n" } else { "1\n" });
    }
    std::fs::write(path, s).map_err(|e| format!("{}: {e}", path.display()))
}

/// Reads a file written by [`write`].
pub fn read(path: &Path) -> Result<Vec<u8>> {
    let t = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut v = Vec::new();
    for l in t.lines() {
        let l = l.trim();
        if l.is_empty() || l.starts_with("//") {
            continue;
        }
        match l {
            "0" => v.push(0),
            "1" => v.push(1),
            _ => return Err(format!("{}: bad stimulus line {l:?}", path.display())),
        }
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    #[test]
    fn lfsr_period_and_balance() {
        let v = super::lfsr16(0xACE1, 65535 * 2);
        assert_eq!(&v[..100], &v[65535..65635]);
        let ones: usize = v[..65535].iter().map(|b| *b as usize).sum();
        assert_eq!(ones, 32768);
    }
}

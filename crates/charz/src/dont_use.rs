//! Cells withdrawn from use (views/lib/dont_use.tsv: cell glob, reason). They are still characterised
//! for the comparison; the Liberty marks them `dont_use`, the tables leave them out of the winner and
//! the ranking, and the datasheet says why.

/// The list in the repository (the tools run from its root).
pub const LIST: &str = "views/lib/dont_use.tsv";

/// `*` matches any run of characters; everything else matches itself.
fn glob(pat: &str, s: &str) -> bool {
    match pat.split_once('*') {
        None => pat == s,
        Some((head, rest)) => {
            let Some(tail) = s.strip_prefix(head) else { return false };
            (0..=tail.len()).filter(|&i| tail.is_char_boundary(i)).any(|i| glob(rest, &tail[i..]))
        }
    }
}

/// Why `cell` is withdrawn, if the list names it (a missing list withdraws nothing).
pub fn reason(cell: &str) -> Option<String> {
    reason_in(std::path::Path::new(LIST), cell)
}

fn reason_in(list: &std::path::Path, cell: &str) -> Option<String> {
    let text = std::fs::read_to_string(list).ok()?;
    text.lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty())
        .filter_map(|l| l.split_once('\t'))
        .find(|(g, _)| glob(g.trim(), cell))
        .map(|(_, why)| why.trim().to_string())
}

#[cfg(test)]
mod tests {
    #[test]
    fn glob_matches_like_the_shell() {
        assert!(super::glob("evf_tspcs_*", "evf_tspcs_1"));
        assert!(!super::glob("evf_tspcs_*", "evf_tspc_1"));
        assert!(super::glob("*_2", "evf_tspc_2"));
        assert!(!super::glob("evf_tspc_1", "evf_tspc_12"));
    }

    #[test]
    fn the_list_names_the_split_output_flops() {
        let list = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(super::LIST);
        assert!(super::reason_in(&list, "evf_tspcs_1").unwrap().contains("r5"));
        assert!(super::reason_in(&list, "evf_tspc_1").is_none());
    }
}

// SPICE numbers

/// Reads a SPICE number with its scale suffix, such as `0.36`, `360000u`, `1e-6` or `0.36um`.
///
/// The suffix is read as SPICE reads it, case-insensitively (`meg` before `m`), and letters after
/// a suffix are a unit that SPICE ignores. A letter that is no suffix, or any other text, is `None`.
pub fn spice_number(text: &str) -> Option<f64> {
    let split = text
        .char_indices()
        .find(|(index, character)| character.is_ascii_alphabetic() && !is_exponent(text, *index))
        .map(|(index, _)| index)
        .unwrap_or(text.len());
    let (number, suffix) = text.split_at(split);
    let value = number
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())?;
    let suffix = suffix.to_ascii_lowercase();
    let scale = if suffix.is_empty() {
        1.0
    } else if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.as_bytes()[0] {
            b't' => 1e12,
            b'g' => 1e9,
            b'k' => 1e3,
            b'm' => 1e-3,
            b'u' => 1e-6,
            b'n' => 1e-9,
            b'p' => 1e-12,
            b'f' => 1e-15,
            b'a' => 1e-18,
            _ => return None,
        }
    };
    if !suffix
        .chars()
        .all(|character| character.is_ascii_alphabetic())
    {
        return None;
    }
    Some(value * scale)
}

/// Whether the letter at `index` is the `e` of an exponent, followed by a digit or a signed digit.
fn is_exponent(text: &str, index: usize) -> bool {
    let bytes = text.as_bytes();
    if !matches!(bytes[index], b'e' | b'E')
        || index == 0
        || !bytes[index - 1].is_ascii_digit() && bytes[index - 1] != b'.'
    {
        return false;
    }
    match bytes.get(index + 1) {
        Some(b'+') | Some(b'-') => bytes.get(index + 2).is_some_and(u8::is_ascii_digit),
        Some(next) => next.is_ascii_digit(),
        None => false,
    }
}

#[cfg(test)]
mod tests {
    use super::spice_number;

    fn close(value: Option<f64>, expected: f64) -> bool {
        value.is_some_and(|value| (value - expected).abs() <= 1e-12 * expected.abs())
    }

    #[test]
    fn plain_and_exponent() {
        assert!(close(spice_number("0.36"), 0.36));
        assert!(close(spice_number("3.6e-1"), 0.36));
        assert!(close(spice_number("6.5e+05u"), 0.65));
        assert!(close(spice_number("-2"), -2.0));
    }

    #[test]
    fn suffixes_scale() {
        assert!(close(spice_number("360000u"), 0.36));
        assert!(close(spice_number("0.36u"), 0.36e-6));
        assert!(close(spice_number("0.36um"), 0.36e-6));
        assert!(close(spice_number("1Meg"), 1e6));
        assert!(close(spice_number("1m"), 1e-3));
        assert!(close(spice_number("2k"), 2e3));
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in [
            "", "u", "0.36x", "0.3.6", "{w}", "1e", "0.36u2", "nan", "inf",
        ] {
            assert_eq!(spice_number(text), None, "{text}");
        }
    }
}

// Tap reach

use crate::magic::{
    magic_tokens, positive_integer, single_rule_name, CifStyleText, Line, ANGSTROM_PER_NM,
};
use crate::rules::divide_exactly;
use crate::{MagicTech, TechError};

/// The cifoutput style whose layers Magic's DRC checks.
const DRC_STYLE: &str = "drc";

/// One operation of a CIF layer block, with distances in nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum CifOperation {
    /// Grow every edge outward by this distance, keeping corners square.
    Grow(i64),
    /// Keep what lies on any of these layers or types.
    And(Vec<String>),
    /// Take away what lies on any of these layers or types.
    AndNot(Vec<String>),
}

/// One operation with the line of the tech file that holds it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CifStep {
    pub operation: CifOperation,
    pub line: usize,
}

/// A `layer` or `templayer` block of cifoutput style drc.
///
/// The block starts from the union of its sources, Magic types (`psc`, `*ndiff`) or layers of
/// the style named before it, and applies its steps in order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CifBlock {
    pub name: String,
    pub sources: Vec<String>,
    pub steps: Vec<CifStep>,
    /// The line of the block's `layer` or `templayer` statement.
    pub line: usize,
}

impl CifBlock {
    /// The sum of the grow steps in nanometres.
    pub fn grown_nm(&self) -> i64 {
        self.steps
            .iter()
            .map(|step| match step.operation {
                CifOperation::Grow(distance) => distance,
                _ => 0,
            })
            .sum()
    }
}

/// The rule that Magic raises wherever a CIF layer of style drc has area.
///
/// The drc section states it as `cifmaxwidth LAYER 0 bend_illegal "MESSAGE (RULE)"`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CifRule {
    pub layer: String,
    pub rule: String,
    pub message: String,
    pub line: usize,
}

/// The well that a tap ties: P for the substrate outside nwell, N for nwell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    P,
    N,
}

impl Tap {
    /// The layer of style drc that holds the tap contacts grown to their reach.
    pub fn reach_layer(self) -> &'static str {
        match self {
            Tap::P => "ptap_reach",
            Tap::N => "ntap_reach",
        }
    }

    /// The layer of style drc that holds the diffusion beyond every reach.
    pub fn missing_layer(self) -> &'static str {
        match self {
            Tap::P => "ptap_missing",
            Tap::N => "ntap_missing",
        }
    }
}

/// How far a tap reaches, as style drc builds it, with the rule on diffusion beyond it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TapReach {
    pub tap: Tap,
    /// The tap contacts, grown in steps with the well mask after each.
    pub reach: CifBlock,
    /// The diffusion with the reach taken away.
    pub missing: CifBlock,
    /// The rule raised where `missing` has area, LU.2 and LU.3 in the kit.
    pub rule: CifRule,
}

impl MagicTech {
    /// The `layer` or `templayer` block called `name` in cifoutput style drc.
    ///
    /// Grow distances are converted to nanometres by that style's own scalefactor line. A block
    /// that holds any operation other than grow, and and and-not is an error naming its line.
    pub fn cif_drc_block(&self, name: &str) -> Result<CifBlock, TechError> {
        let origin = self.origin();
        let style = self.drc_style()?;
        let unit_angstrom = style.unit_angstrom.ok_or_else(|| TechError::MissingEntry {
            origin: origin.to_string(),
            what: format!("scalefactor in cifoutput style {DRC_STYLE}"),
        })?;

        // Find the block and its lines
        let mut found: Option<(&Line, Vec<&Line>)> = None;
        let mut inside = false;
        for line in &style.lines {
            let words: Vec<&str> = line.text.split_whitespace().collect();
            if matches!(words[0], "layer" | "templayer") {
                inside = words.get(1) == Some(&name);
                if inside {
                    if found.is_some() {
                        return Err(line.garbled(
                            origin,
                            format!("second block {name} in cifoutput style {DRC_STYLE}"),
                        ));
                    }
                    found = Some((line, Vec::new()));
                }
            } else if inside {
                if let Some((_, lines)) = found.as_mut() {
                    lines.push(line);
                }
            }
        }
        let (header, lines) = found.ok_or_else(|| TechError::MissingEntry {
            origin: origin.to_string(),
            what: format!("layer or templayer {name} in cifoutput style {DRC_STYLE}"),
        })?;

        // Read the steps in order
        let header_words: Vec<&str> = header.text.split_whitespace().collect();
        let sources = layer_list(&header_words[2..]);
        let mut steps = Vec::new();
        for line in lines {
            let words: Vec<&str> = line.text.split_whitespace().collect();
            let operation = match words[0] {
                "grow" => {
                    let distance = match words[1..] {
                        [value] => positive_integer(value),
                        _ => None,
                    };
                    let distance = distance.ok_or_else(|| {
                        line.garbled(origin, "grow needs one positive whole number")
                    })?;
                    let nanometres = distance
                        .checked_mul(unit_angstrom)
                        .and_then(|angstrom| divide_exactly(angstrom, ANGSTROM_PER_NM))
                        .ok_or_else(|| {
                            line.garbled(origin, "grow is not a whole number of nanometres")
                        })?;
                    CifOperation::Grow(nanometres)
                }
                "and" | "and-not" => {
                    let layers = layer_list(&words[1..]);
                    if layers.is_empty() {
                        return Err(line.garbled(origin, format!("{} names no layer", words[0])));
                    }
                    if words[0] == "and" {
                        CifOperation::And(layers)
                    } else {
                        CifOperation::AndNot(layers)
                    }
                }
                _ => {
                    return Err(line.garbled(
                        origin,
                        format!("step of block {name} that is not grow, and or and-not"),
                    ))
                }
            };
            steps.push(CifStep {
                operation,
                line: line.number,
            });
        }
        Ok(CifBlock {
            name: name.to_string(),
            sources,
            steps,
            line: header.number,
        })
    }

    /// The rule of the drc section's `cifmaxwidth LAYER 0` statements.
    ///
    /// Statements in several variants must name the same rule.
    pub fn cif_rule(&self, layer: &str) -> Result<CifRule, TechError> {
        let origin = self.origin();
        let mut found: Option<CifRule> = None;
        for line in self.drc_lines() {
            let tokens = magic_tokens(&line.text);
            let names_layer = tokens.len() > 1
                && tokens[0].text == "cifmaxwidth"
                && !tokens[1].quoted
                && tokens[1].text == layer;
            if !names_layer {
                continue;
            }
            if tokens.get(2).map(|token| token.text.as_str()) != Some("0") {
                return Err(line.garbled(
                    origin,
                    format!("cifmaxwidth of {layer} is not 0, so it is no presence rule"),
                ));
            }
            let message = tokens
                .last()
                .filter(|token| token.quoted)
                .map(|token| token.text.clone())
                .ok_or_else(|| line.garbled(origin, "rule has no message in double quotes"))?;
            let rule = single_rule_name(&message)
                .ok_or_else(|| line.garbled(origin, "message names no single rule"))?
                .to_string();
            match &found {
                Some(first) if first.rule != rule => {
                    return Err(line.garbled(
                        origin,
                        format!(
                            "rule {rule} on {layer}, where line {} names {}",
                            first.line, first.rule
                        ),
                    ))
                }
                Some(_) => {}
                None => {
                    found = Some(CifRule {
                        layer: layer.to_string(),
                        rule,
                        message,
                        line: line.number,
                    })
                }
            }
        }
        found.ok_or_else(|| TechError::MissingEntry {
            origin: origin.to_string(),
            what: format!("cifmaxwidth rule on layer {layer} in the drc section"),
        })
    }

    /// The reach of p-taps or n-taps, the diffusion beyond it and the rule that flags it.
    ///
    /// The reach must start from a layer and grow, and the missing layer must take the reach away.
    pub fn tap_reach(&self, tap: Tap) -> Result<TapReach, TechError> {
        let origin = self.origin();
        let reach = self.cif_drc_block(tap.reach_layer())?;
        let missing = self.cif_drc_block(tap.missing_layer())?;
        let at_header = |block: &CifBlock, reason: String| TechError::Garbled {
            origin: origin.to_string(),
            line: block.line,
            reason,
            text: format!("templayer {} {}", block.name, block.sources.join(",")),
        };

        if reach.sources.is_empty() {
            return Err(at_header(
                &reach,
                "the tap reach starts from no layer".to_string(),
            ));
        }
        if reach.grown_nm() == 0 {
            return Err(at_header(
                &reach,
                "the tap reach has no grow step".to_string(),
            ));
        }
        let takes_reach = missing.steps.iter().any(|step| {
            matches!(&step.operation, CifOperation::AndNot(layers) if layers.contains(&reach.name))
        });
        if !takes_reach {
            return Err(at_header(
                &missing,
                format!("{} does not take away {}", missing.name, reach.name),
            ));
        }
        let rule = self.cif_rule(&missing.name)?;
        Ok(TapReach {
            tap,
            reach,
            missing,
            rule,
        })
    }

    fn drc_style(&self) -> Result<&CifStyleText, TechError> {
        let mut styles = self.cif_styles_named(DRC_STYLE);
        let first = styles.next().ok_or_else(|| TechError::MissingEntry {
            origin: self.origin().to_string(),
            what: format!("cifoutput style {DRC_STYLE}"),
        })?;
        match styles.next() {
            Some(second) => Err(second
                .header
                .garbled(self.origin(), format!("second cifoutput style {DRC_STYLE}"))),
            None => Ok(first),
        }
    }
}

// Split `a,b, c` into layer names
fn layer_list(words: &[&str]) -> Vec<String> {
    words
        .concat()
        .split(',')
        .filter(|name| !name.is_empty())
        .map(str::to_string)
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const REACH_STYLE: &str = " templayer pwell_in_dnwell dnwell
 and-not nwell

 templayer ptap_reach psc,mvpsc
 and-not dnwell
 # grow in steps that cannot cross a well
 grow 840
 and-not nwell,dnwell
 grow 635
 and-not nwell,dnwell

 templayer ptap_missing *ndiff,*mvndiff
 and-not dnwell
 and-not ptap_reach

 templayer ntap_reach nsc,mvnsc
 grow 1270
 and nwell,pnp
 grow 945
 and nwell,pnp

 templayer ntap_missing *pdiff,*mvpdiff
 and-not pwell_in_dnwell
 and-not ntap_reach
";

    const RULES: &str = " cifmaxwidth ptap_missing 0 bend_illegal \\
\t\"N-diff distance to P-tap must be < 15.0um (LU.2)\"
 cifmaxwidth ntap_missing 0 bend_illegal \\
\t\"P-diff distance to N-tap must be < 15.0um (LU.3)\"
";

    fn tech_text(style: &str, drc_scale: &str, rules: &str) -> String {
        format!(
            "tech\n format 35\nend\n\ncifoutput\nstyle gdsii\n scalefactor 10 nanometers\n gridlimit 5\n\n layer NWELL nwell\n calma 64 20\n\nstyle drc\n scalefactor {drc_scale}\n\n{style}end\n\ndrc\n style drc variants (fast)\n scalefactor 10\n cifstyle drc\n{rules}end\n"
        )
    }

    fn parse(text: &str) -> MagicTech {
        MagicTech::parse(text, "test.tech").expect("the text parses")
    }

    // A grow that is no number already fails the whole file, other faults only the reach
    fn reach_error(text: &str, tap: Tap) -> TechError {
        match MagicTech::parse(text, "test.tech") {
            Err(error) => error,
            Ok(tech) => tech.tap_reach(tap).unwrap_err(),
        }
    }

    fn line_of(text: &str, wanted: &str) -> usize {
        text.lines()
            .position(|line| line == wanted)
            .unwrap_or_else(|| panic!("no line `{wanted}`"))
            + 1
    }

    #[test]
    fn kit_reaches_are_15_um_from_the_licon_centre() {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        let half_licon = tech.rule_nm("licon.1").unwrap() / 2;
        assert_eq!(half_licon, 85);
        for (tap, rule) in [(Tap::P, "LU.2"), (Tap::N, "LU.3")] {
            let reach = tech.tap_reach(tap).unwrap();
            eprintln!(
                "{}: grows {} nm, rule {} `{}`",
                reach.reach.name,
                reach.reach.grown_nm(),
                reach.rule.rule,
                reach.rule.message
            );
            assert_eq!(reach.rule.rule, rule);

            // The message prints 15.0um
            let printed = reach
                .rule
                .message
                .split_whitespace()
                .find_map(|word| word.strip_suffix("um"))
                .expect("the message prints a length in um");
            let (whole, fraction) = printed.split_once('.').unwrap_or((printed, ""));
            assert!(fraction.len() <= 3, "{printed}");
            let printed_nm = whole.parse::<i64>().unwrap() * 1000
                + format!("{fraction:0<3}").parse::<i64>().unwrap();
            assert_eq!(reach.reach.grown_nm() + half_licon, printed_nm, "{rule}");
            assert_eq!(reach.reach.grown_nm(), 14915);
        }
    }

    #[test]
    fn kit_steps_mask_the_well_after_each_grow() {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        let p = tech.tap_reach(Tap::P).unwrap();
        assert_eq!(p.reach.sources, ["psc", "mvpsc"]);
        assert_eq!(
            p.reach.steps[0].operation,
            CifOperation::AndNot(vec!["dnwell".to_string()])
        );
        let p_mask = CifOperation::AndNot(vec!["nwell".to_string(), "dnwell".to_string()]);
        let p_pairs = &p.reach.steps[1..];
        assert_eq!(p_pairs.len(), 36);
        for (index, pair) in p_pairs.chunks(2).enumerate() {
            let distance = if index == 17 { 635 } else { 840 };
            assert_eq!(pair[0].operation, CifOperation::Grow(distance));
            assert_eq!(pair[1].operation, p_mask);
        }
        assert_eq!(p.missing.sources, ["*ndiff", "*mvndiff"]);

        let n = tech.tap_reach(Tap::N).unwrap();
        assert_eq!(n.reach.sources, ["nsc", "mvnsc"]);
        let n_mask = CifOperation::And(vec!["nwell".to_string(), "pnp".to_string()]);
        assert_eq!(n.reach.steps.len(), 24);
        for (index, pair) in n.reach.steps.chunks(2).enumerate() {
            let distance = if index == 11 { 945 } else { 1270 };
            assert_eq!(pair[0].operation, CifOperation::Grow(distance));
            assert_eq!(pair[1].operation, n_mask);
        }
        assert_eq!(n.missing.sources, ["*pdiff", "*mvpdiff"]);
    }

    #[test]
    fn kit_nwell_tap_rule_is_nwell_4() {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        assert_eq!(tech.cif_rule("nwell_missing_tap").unwrap().rule, "nwell.4");
    }

    #[test]
    fn steps_are_read_in_order_in_nanometres() {
        let tech = parse(&tech_text(REACH_STYLE, "10 nanometers", RULES));
        let reach = tech.tap_reach(Tap::P).unwrap();
        let operations: Vec<&CifOperation> = reach
            .reach
            .steps
            .iter()
            .map(|step| &step.operation)
            .collect();
        let mask = CifOperation::AndNot(vec!["nwell".to_string(), "dnwell".to_string()]);
        assert_eq!(
            operations,
            [
                &CifOperation::AndNot(vec!["dnwell".to_string()]),
                &CifOperation::Grow(840),
                &mask,
                &CifOperation::Grow(635),
                &mask,
            ]
        );
        assert_eq!(reach.reach.grown_nm(), 1475);
        assert_eq!(reach.rule.rule, "LU.2");
        assert_eq!(tech.tap_reach(Tap::N).unwrap().reach.grown_nm(), 2215);
    }

    #[test]
    fn a_style_without_nanometers_counts_centimicrons() {
        let tech = parse(&tech_text(REACH_STYLE, "1", RULES));
        assert_eq!(tech.tap_reach(Tap::P).unwrap().reach.grown_nm(), 14750);
    }

    #[test]
    fn a_garbled_step_names_its_line() {
        for (from, to) in [
            (" grow 635\n", " grow 63x\n"),
            (" grow 635\n", " shrink 635\n"),
            (
                " and-not nwell,dnwell\n grow 635\n",
                " or nwell\n grow 635\n",
            ),
            (" and nwell,pnp\n grow 945\n", " and\n grow 945\n"),
        ] {
            let style = REACH_STYLE.replacen(from, to, 1);
            assert_ne!(style, REACH_STYLE, "the replacement must land");
            let text = tech_text(&style, "10 nanometers", RULES);
            let garbled = to.lines().next().unwrap();
            let expected = line_of(&text, garbled);
            let tap = if to.contains("945") { Tap::N } else { Tap::P };
            match reach_error(&text, tap) {
                TechError::Garbled { line, .. } => assert_eq!(line, expected, "{garbled}"),
                other => panic!("expected a garbled line for `{garbled}`, got {other}"),
            }
        }
    }

    #[test]
    fn a_missing_block_fails() {
        for (tap, header) in [
            (Tap::P, " templayer ptap_reach psc,mvpsc\n"),
            (Tap::P, " templayer ptap_missing *ndiff,*mvndiff\n"),
            (Tap::N, " templayer ntap_reach nsc,mvnsc\n"),
            (Tap::N, " templayer ntap_missing *pdiff,*mvpdiff\n"),
        ] {
            let style = REACH_STYLE.replace(header, " templayer renamed psc\n");
            assert_ne!(style, REACH_STYLE, "the replacement must land");
            let tech = parse(&tech_text(&style, "10 nanometers", RULES));
            let error = tech.tap_reach(tap).unwrap_err();
            assert!(matches!(error, TechError::MissingEntry { .. }), "{error}");
            let name = header.split_whitespace().nth(1).unwrap();
            assert!(error.to_string().contains(name), "{error}");
        }
    }

    #[test]
    fn a_missing_layer_that_keeps_the_reach_fails() {
        let style = REACH_STYLE.replace(" and-not ptap_reach\n", " and-not nwell\n");
        let text = tech_text(&style, "10 nanometers", RULES);
        match parse(&text).tap_reach(Tap::P).unwrap_err() {
            TechError::Garbled { line, .. } => {
                assert_eq!(
                    line,
                    line_of(&text, " templayer ptap_missing *ndiff,*mvndiff")
                )
            }
            other => panic!("expected a garbled block, got {other}"),
        }
    }

    #[test]
    fn a_repeated_block_fails() {
        let style = format!("{REACH_STYLE}\n templayer ptap_reach psc\n grow 840\n");
        let tech = parse(&tech_text(&style, "10 nanometers", RULES));
        let error = tech.tap_reach(Tap::P).unwrap_err();
        assert!(matches!(error, TechError::Garbled { .. }), "{error}");
    }

    #[test]
    fn a_missing_scalefactor_fails() {
        let text = tech_text(REACH_STYLE, "10 nanometers", RULES)
            .replacen("style drc\n scalefactor 10 nanometers\n", "style drc\n", 1)
            .replacen(" cifstyle drc\n", " cifstyle gdsii\n", 1);
        assert!(!text.contains("style drc\n scalefactor"));
        let error = parse(&text).tap_reach(Tap::P).unwrap_err();
        assert!(error.to_string().contains("scalefactor"), "{error}");
    }

    #[test]
    fn the_rule_on_the_missing_layer_must_be_one() {
        let tech = parse(&tech_text(REACH_STYLE, "10 nanometers", ""));
        let error = tech.tap_reach(Tap::P).unwrap_err();
        assert!(matches!(error, TechError::MissingEntry { .. }), "{error}");

        for (first, second) in [("LU.2", "LU.9"), ("LU.9", "LU.2")] {
            let rules = format!(
                " cifmaxwidth ptap_missing 0 bend_illegal \"a ({first})\"\n cifmaxwidth ptap_missing 0 bend_illegal \"b ({second})\"\n"
            );
            let tech = parse(&tech_text(REACH_STYLE, "10 nanometers", &rules));
            let error = tech.tap_reach(Tap::P).unwrap_err();
            assert!(matches!(error, TechError::Garbled { .. }), "{error}");
        }

        let rules = " cifmaxwidth ptap_missing 0 bend_illegal \"a (LU.2)\"\n cifmaxwidth ptap_missing 0 bend_illegal \"b (LU.2)\"\n";
        let text = tech_text(REACH_STYLE, "10 nanometers", rules);
        let first = line_of(
            &text,
            " cifmaxwidth ptap_missing 0 bend_illegal \"a (LU.2)\"",
        );
        assert_eq!(parse(&text).tap_reach(Tap::P).unwrap().rule.line, first);
    }
}

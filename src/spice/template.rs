// Deck template filling

use anyhow::{Result, bail};

/// Puts each `{{key}}` field's value into a template; a field left open is an error
/// that quotes up to 30 characters from it.
pub(crate) fn fill_template(template: &str, fields: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in fields {
        text = text.replace(&format!("{{{{{key}}}}}"), value);
    }
    // Quote 30 characters, not bytes: a path may hold multibyte characters
    if let Some(start) = text.find("{{") {
        let quote: String = text[start..].chars().take(30).collect();
        bail!("deck template leaves a field open: {quote}");
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn open_field_is_quoted() {
        let fields = [("cell", "INVx1".to_string())];
        assert_eq!(fill_template("x1 {{cell}}", &fields).unwrap(), "x1 INVx1");

        // Open field in the last characters
        let error = fill_template("x {{cell}} {{unknown}}", &fields).unwrap_err();
        println!("open field at the end: {error}");
        assert!(error.to_string().contains("{{unknown}}"), "{error}");

        // Open field far from the end: the quote stops after 30 characters
        let template = format!("x {{{{unknown}}}} {}", "y".repeat(40));
        let error = fill_template(&template, &fields).unwrap_err();
        println!("open field far from the end: {error}");
        let message = error.to_string();
        assert!(message.ends_with(&format!("{{{{unknown}}}} {}", "y".repeat(18))), "{message}");

        // Multibyte characters after the field: cut on a character
        let template = format!("x {{{{unknown}}}} /tmp/{}", "\u{e9}".repeat(40));
        let error = fill_template(&template, &fields).unwrap_err();
        println!("open field before multibyte characters: {error}");
        assert!(error.to_string().ends_with(&format!("/tmp/{}", "\u{e9}".repeat(13))), "{error}");
    }
}

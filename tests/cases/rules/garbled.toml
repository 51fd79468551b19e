# deliberately broken rule table: an unclosed table header and a bare word
[template
name = on12
height = 4.08

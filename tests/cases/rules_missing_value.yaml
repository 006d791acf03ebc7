# a rule table whose li.3 entry has no value: the loader must name the file and the rule
li.3: {what: li1 spacing}

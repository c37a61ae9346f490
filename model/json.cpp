#include "json.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

struct Reader {
  const std::string& s;
  size_t i = 0;

  [[noreturn]] void fail(const std::string& what) const {
    size_t line = 1;
    for (size_t k = 0; k < i && k < s.size(); k++) line += s[k] == '\n';
    throw JsonError("json: " + what + " at line " + std::to_string(line));
  }

  void blank() {
    while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) i++;
  }

  void expect(char c) {
    blank();
    if (i >= s.size() || s[i] != c) fail(std::string("expected '") + c + "'");
    i++;
  }

  bool word(const char* w) {
    size_t n = std::char_traits<char>::length(w);
    if (s.compare(i, n, w) != 0) return false;
    i += n;
    return true;
  }

  std::string quoted() {
    expect('"');
    std::string out;
    while (true) {
      if (i >= s.size()) fail("unterminated string");
      char c = s[i++];
      if (c == '"') return out;
      if (c == '\\') {
        if (i >= s.size()) fail("unterminated escape");
        char e = s[i++];
        switch (e) {
          case 'n': out += '\n'; break;
          case 't': out += '\t'; break;
          case 'r': out += '\r'; break;
          case 'b': out += '\b'; break;
          case 'f': out += '\f'; break;
          case 'u':
            if (i + 4 > s.size()) fail("bad \\u escape");
            out += '?';
            i += 4;
            break;
          default: out += e;
        }
      } else {
        out += c;
      }
    }
  }

  Json value() {
    blank();
    if (i >= s.size()) fail("unexpected end");
    Json v;
    char c = s[i];
    if (c == '{') {
      v.kind = Json::object;
      i++;
      blank();
      if (i < s.size() && s[i] == '}') { i++; return v; }
      while (true) {
        std::string key = quoted();
        expect(':');
        if (v.fields.count(key)) fail("repeated key \"" + key + "\"");
        v.fields[key] = value();
        blank();
        if (i < s.size() && s[i] == ',') { i++; continue; }
        expect('}');
        return v;
      }
    }
    if (c == '[') {
      v.kind = Json::array;
      i++;
      blank();
      if (i < s.size() && s[i] == ']') { i++; return v; }
      while (true) {
        v.items.push_back(value());
        blank();
        if (i < s.size() && s[i] == ',') { i++; continue; }
        expect(']');
        return v;
      }
    }
    if (c == '"') {
      v.kind = Json::string;
      v.text = quoted();
      return v;
    }
    if (word("true")) { v.kind = Json::boolean; v.flag = true; return v; }
    if (word("false")) { v.kind = Json::boolean; return v; }
    if (word("null")) return v;
    const char* start = s.c_str() + i;
    char* end = nullptr;
    double x = std::strtod(start, &end);
    if (end == start || !std::isfinite(x)) fail("bad value");
    i += static_cast<size_t>(end - start);
    v.kind = Json::number;
    v.value = x;
    return v;
  }
};

}  // namespace

Json Json::parse(const std::string& source) {
  Reader r{source};
  Json v = r.value();
  r.blank();
  if (r.i != source.size()) r.fail("trailing text");
  return v;
}

Json Json::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw JsonError("cannot read " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return parse(buffer.str());
}

bool Json::has(const std::string& key) const {
  return kind == object && fields.count(key) > 0;
}

const Json& Json::operator[](const std::string& key) const {
  if (kind != object) throw JsonError("json: \"" + key + "\" looked up in a non-object");
  auto it = fields.find(key);
  if (it == fields.end()) throw JsonError("json: missing \"" + key + "\"");
  return it->second;
}

double Json::num() const {
  if (kind != number) throw JsonError("json: a number was expected");
  return value;
}

int Json::integer() const {
  double x = num();
  if (x != std::floor(x) || std::fabs(x) > 1e9) throw JsonError("json: an integer was expected");
  return static_cast<int>(x);
}

const std::string& Json::str() const {
  if (kind != string) throw JsonError("json: a string was expected");
  return text;
}

std::vector<double> Json::numbers() const {
  if (kind != array) throw JsonError("json: an array was expected");
  std::vector<double> out;
  for (const Json& v : items) out.push_back(v.num());
  return out;
}
